* rneg_codes: negative resistance at 32.768 kHz for every leg code, the rneg bench's circuit

.include $ROOT/cells/buntick.sp

* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
ibias vddh ibias 2n
rbias vddh ibias 10G

* controls: enabled, comparators off, SETTLE released; the code sources start at 000
ven en_src 0 {vddh}
ren en_src en 10k
vcode2 code2_src 0 0
rcode2 code2_src code2 10k
vcode1 code1_src 0 0
rcode1 code1_src code1 10k
vcode0 code0_src 0 0
rcode0 code0_src code0 10k
vcmp_en cmp_en 0 0
vsettle settle 0 0

* whole macro, so the comparator and buffer inputs load XI
xdut xi xo ibias code2 code1 code0 en cmp_en settle clk cmp_lo cmp_hi vdda vddl vddh 0 buntick
cload clk 0 20f

* crystal shunt and pin loads, motional branch removed
c0 xi xo 1.5p
cxi xi 0 6p
cxo xo 0 6p

* test current into XI, out of XO
iac xo xi dc 0 ac 1

.control
set num_threads=1

* Operating point from 20 ms of transient settling, as in the rneg bench: the comparators'
* inputs hang on TOhm pseudo-resistors and Newton finds no DC solution at slow_cold.
optran 1 1 1 1u 20m 0
op
let vh = v(vddh)
set vh_text = "$&vh"

* every code, 000 to 111, each with its own operating point
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alter vcode2 dc = $bit2 * $vh_text
      alter vcode1 dc = $bit1 * $vh_text
      alter vcode0 dc = $bit0 * $vh_text
      op
      let idd_na_$bit2$bit1$bit0 = -i(vdda) * 1e9
      let xi_dc_mv_$bit2$bit1$bit0 = v(xi) * 1000
      print idd_na_$bit2$bit1$bit0 xi_dc_mv_$bit2$bit1$bit0
      ac lin 1 32768 32768
      let z = v(xi) - v(xo)
      let rneg_kohm_$bit2$bit1$bit0 = real(z) / 1000
      print rneg_kohm_$bit2$bit1$bit0
    end
  end
end
.endc
.end

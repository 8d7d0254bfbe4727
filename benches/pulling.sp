* pulling: crystal frequency offset of EN and supply from the reactance at 32.768 kHz

.include $ROOT/cells/buntick.sp

.param en_on=1 bit2=0 bit1=1 bit0=1 dvdda=0 dvddh=0

* supplies and bias
vdda vdda 0 {vdd + dvdda}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh + dvddh}
ibias vddh ibias 2n
rbias vddh ibias 10G

* controls through 10 kOhm, comparators off, SETTLE released
ven en_src 0 {en_on * (vddh + dvddh)}
ren en_src en 10k
vcode2 code2_src 0 {bit2 * (vddh + dvddh)}
rcode2 code2_src code2 10k
vcode1 code1_src 0 {bit1 * (vddh + dvddh)}
rcode1 code1_src code1 10k
vcode0 code0_src 0 {bit0 * (vddh + dvddh)}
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

* The comparators' inputs have no DC solution at slow_cold, so every state takes
* its operating point from 20 ms of transient settling with that state held.
optran 1 1 1 1u 20m 0

* Cm of 3.5 fF: df/f = -X w Cm / 2
let scale = 2 * pi * 32768 * 3.5e-15 / 2 * 1e6

* EN low, code 011
alterparam en_on=0
reset
op
ac lin 1 32768 32768
let low_ppm = -imag(v(xi) - v(xo)) * scale
let off_rneg_kohm = real(v(xi) - v(xo)) / 1000
set low_text = "$&low_ppm"
print off_rneg_kohm
alterparam en_on=1
reset

* EN high, code 011
op
ac lin 1 32768 32768
let high_ppm = -imag(v(xi) - v(xo)) * scale
let en_offset_ppm = high_ppm - $low_text
set high_text = "$&high_ppm"
print en_offset_ppm

* code 001
alterparam bit1=0
reset
op
ac lin 1 32768 32768
let code001_offset_ppm = -imag(v(xi) - v(xo)) * scale - $low_text
print code001_offset_ppm

* code 111
alterparam bit1=1
alterparam bit2=1
reset
op
ac lin 1 32768 32768
let code111_offset_ppm = -imag(v(xi) - v(xo)) * scale - $low_text
print code111_offset_ppm
alterparam bit2=0

* supply pushing at code 011, 25 mV on VDDA and 60 mV on VDDH
alterparam dvdda=0.025
reset
op
ac lin 1 32768 32768
let vdda_push_ppm_per_v = (-imag(v(xi) - v(xo)) * scale - $high_text) / 0.025
print vdda_push_ppm_per_v
alterparam dvdda=0
alterparam dvddh=0.06
reset
op
ac lin 1 32768 32768
let vddh_push_ppm_per_v = (-imag(v(xi) - v(xo)) * scale - $high_text) / 0.06
print vddh_push_ppm_per_v
.endc
.end

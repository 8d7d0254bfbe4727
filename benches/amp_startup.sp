* amp_startup: settling of XI's DC level from power-up, every node at 0 V
.include $ROOT/cells/buntick.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0 V in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vddh vddh 0 pwl(0 0 10u {vddh})

* bias, 2 nA from VDDH with 10 GOhm of output resistance
ibias vddh ibias 2n
rbias vddh ibias 10G

* RESET_N released at 100 us; SETTLE is its inverse from the state machine's output cell
vreset reset_src 0 pwl(0 0 100u 0 100.2u {vddh})
rreset reset_src reset_n 10k
xsettle settle reset_n vddh 0 sg13g2_inv_1

* controls: code 011 and EN through 10 kOhm, comparators off (continuous mode)
ven en_src 0 pwl(0 0 10u {vddh})
ren en_src en 10k
vcode2 code2 0 0
vcode1 code1_src 0 pwl(0 0 10u {vddh})
rcode1 code1_src code1 10k
vcode0 code0_src 0 pwl(0 0 10u {vddh})
rcode0 code0_src code0 10k
vcmp_en cmp_en 0 0

xdut xi xo ibias code2 code1 code0 en cmp_en settle clk cmp_lo cmp_hi vdda vddl vddh 0 buntick
cload clk 0 20f

* crystal shunt and pin loads; the motional branch carries no DC
c0 xi xo 1.5p
cxi xi 0 6p
cxo xo 0 6p

* With the compensated amp_core and the revised clock buffer together the deck stopped at
* typical with "timestep too small" on IBIAS at 0.23 ms, also with abstol 0.1 pA and
* chgtol 1e-16 alone. Steps of at most 5 us with those tolerances run every corner.
.option method=gear abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(xi) v(xo) v(settle) v(ibias)
tran 1u 40m 0 5u uic

* final level from the last 5 ms; settled once XI stays within 5 mV of it
meas tran xi_final avg v(xi) from=35m to=40m
let upper = xi_final + 0.005
let lower = xi_final - 0.005
let t_upper = 0
let t_lower = 0
meas tran t_upper when v(xi)=$&upper cross=last
meas tran t_lower when v(xi)=$&lower cross=last
let settle_ms = 1e3 * t_lower
if t_upper > t_lower
  let settle_ms = 1e3 * t_upper
end
let xi_final_mv = 1e3 * xi_final
meas tran xi_drift_late max v(xi) from=30m to=40m
meas tran xi_drift_low min v(xi) from=30m to=40m
let xi_late_span_mv = 1e3 * (xi_drift_late - xi_drift_low)
print settle_ms xi_final_mv xi_late_span_mv
.endc
.end

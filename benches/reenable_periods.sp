* reenable_periods: crystal period with EN high and with EN low, the crystal near 50 mV on XI

.include $ROOT/benches/crystal.sp
.include $ROOT/cells/buntick.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}

* bias, 2 nA from VDDH with 10 GOhm of output resistance
ibias vddh ibias 2n
rbias vddh ibias 10G

* code 011, comparators off, reset released after 50 us
vcode2 code2 0 0
vcode1 code1_src 0 {vddh}
rcode1 code1_src code1 10k
vcode0 code0_src 0 {vddh}
rcode0 code0_src code0 10k
vcmp_en cmp_en 0 0
vreset reset_src 0 pwl(0 0 50u 0 50.2u {vddh})
rreset reset_src reset_n 10k
xsettle settle reset_n vddh 0 sg13g2_inv_1

* EN from the state machine's output cell: low from 4.5 ms to the end
ven en_src 0 pwl(0 {vddh} 4.5m {vddh} 4.5002m 0)
ren en_src en_in 10k
xen en en_in vddh 0 sg13g2_buf_1

* crystal near 50 mV on XI
xq xi xo 0 crystal imot=90n

xdut xi xo ibias code2 code1 code0 en cmp_en settle clk cmp_lo cmp_hi vdda vddl vddh 0 buntick
xload clk_load clk vddh 0 sg13g2_buf_1
cw_clk clk 0 10f

* Gear at the 0.1 us maximum step adds about 6 kOhm of loss to the crystal (make
* crystal-loss). Tighter charge tolerance than the oscillator bench: with chgtol 1e-15
* every corner stopped with "timestep too small" within 2 ms of an EN edge.
* Same integration as the reenable bench. Gear's own frequency error is tens of ppm
* at 0.1 us and depends on the step, so both windows must run at the same step;
* the deck prints the mean step of each.
.option method=gear abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(xi) v(en) i(v.xq.vkick)
tran 0.1u 9m

* 60 periods with EN high from 2.5 ms, 70 with EN low from 6.5 ms (2 ms after EN falls)
meas tran high_first when i(v.xq.vkick)=0 rise=1 td=2.5m
meas tran high_last when i(v.xq.vkick)=0 rise=61 td=2.5m
meas tran low_first when i(v.xq.vkick)=0 rise=1 td=6.5m
meas tran low_middle when i(v.xq.vkick)=0 rise=36 td=6.5m
meas tran low_last when i(v.xq.vkick)=0 rise=71 td=6.5m
let period_high = (high_last - high_first) / 60
let period_low = (low_last - low_first) / 70
let period_low_early = (low_middle - low_first) / 35
let period_low_late = (low_last - low_middle) / 35
let period_high_us = 1e6 * period_high
let period_low_us = 1e6 * period_low
let en_offset_ppm = 1e6 * (period_low - period_high) / period_high
let low_drift_ppm = 1e6 * (period_low_late - period_low_early) / period_high
print period_high_us period_low_us en_offset_ppm low_drift_ppm

* mean time step in each window
let in_high = (time ge high_first) and (time le high_last)
let in_low = (time ge low_first) and (time le low_last)
let step_high_ns = 1e9 * (high_last - high_first) / (mean(in_high) * length(time))
let step_low_ns = 1e9 * (low_last - low_first) / (mean(in_low) * length(time))
print step_high_ns step_low_ns

* amplitude on XI in each window
meas tran xi_pp_high pp v(xi) from=$&high_first to=$&high_last
meas tran xi_pp_low pp v(xi) from=$&low_first to=$&low_last
let xi_peak_high_mv = 500 * xi_pp_high
let xi_peak_low_mv = 500 * xi_pp_low
print xi_peak_high_mv xi_peak_low_mv
.endc
.end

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

* Integration as in the reenable bench. Gear's own frequency error at 0.1 us is tens
* of ppm and depends on the step, so both windows must run at the same mean step,
* which the deck prints.
.option method=gear abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(xi) v(xo) v(en) i(v.xq.vkick)
tran 0.1u 9m
write reenable_periods.raw v(xi) v(xo) v(en) i(v.xq.vkick)

* Rising zero crossings of the motional current, each interpolated between its two
* time points. meas would round each time to 1 ns, which is 0.5 ppm of a 60-period
* window, so the crossings are found with vector operations instead.
let motional = i(v.xq.vkick)
let n = length(time)
let last = n - 1
let before_last = n - 2
let t0 = time[0,$&before_last]
let t1 = time[1,$&last]
let m0 = motional[0,$&before_last]
let m1 = motional[1,$&last]
let rises = (m0 le 0) * (m1 gt 0)
let crossing = t0 + (t1 - t0) * m0 / (m0 - m1 + (1 - rises))

* EN high from 2.5 ms to EN's fall at 4.5 ms, EN low from 6.5 ms (2 ms after the fall)
let in_high = rises * (t0 ge 2.5m) * (t1 le 4.5m)
let in_low = rises * (t0 ge 6.5m)
let in_low_early = in_low * (t1 le 7.75m)
let in_low_late = in_low * (t0 ge 7.75m)
let high_first = vecmin(crossing * in_high + (1 - in_high))
let high_last = vecmax(crossing * in_high)
let high_periods = mean(in_high) * (n - 1) - 1
let low_first = vecmin(crossing * in_low + (1 - in_low))
let low_last = vecmax(crossing * in_low)
let low_periods = mean(in_low) * (n - 1) - 1
let early_first = low_first
let early_last = vecmax(crossing * in_low_early)
let early_periods = mean(in_low_early) * (n - 1) - 1
let late_first = vecmin(crossing * in_low_late + (1 - in_low_late))
let late_periods = mean(in_low_late) * (n - 1) - 1
let period_high = (high_last - high_first) / high_periods
let period_low = (low_last - low_first) / low_periods
let period_low_early = (early_last - early_first) / early_periods
let period_low_late = (low_last - late_first) / late_periods
let period_high_us = 1e6 * period_high
let period_low_us = 1e6 * period_low
let en_offset_ppm = 1e6 * (period_low - period_high) / period_high
let low_drift_ppm = 1e6 * (period_low_late - period_low_early) / period_high
print high_periods low_periods period_high_us period_low_us en_offset_ppm low_drift_ppm

* mean time step in each window
let span_high = (t0 ge high_first) * (t1 le high_last)
let span_low = (t0 ge low_first) * (t1 le low_last)
let step_high_ns = 1e9 * (high_last - high_first) / (mean(span_high) * (n - 1))
let step_low_ns = 1e9 * (low_last - low_first) / (mean(span_low) * (n - 1))
print step_high_ns step_low_ns

* amplitude on XI in each window
meas tran xi_pp_high pp v(xi) from=$&high_first to=$&high_last
meas tran xi_pp_low pp v(xi) from=$&low_first to=$&low_last
let xi_peak_high_mv = 500 * xi_pp_high
let xi_peak_low_mv = 500 * xi_pp_low
print xi_peak_high_mv xi_peak_low_mv
.endc
.end

* oscillator: whole circuit in continuous mode, crystal started near 50 mV

.include $ROOT/benches/crystal.sp
.include $ROOT/cells/buntick.sp
.include $ROOT/benches/fsm_cosim.sp

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vddd vddd 0 {vddh}
vref90 ref90 0 {0.9*vddh}

* bias, 2 nA from VDDH with 10 GOhm of output resistance
ibias vddh ibias 2n
rbias vddh ibias 10G

* pins: code 011, MODE 0, reset released after 50 us
vcode2 code2 0 0
vcode1 code1_src 0 {vddh}
rcode1 code1_src code1 10k
vcode0 code0_src 0 {vddh}
rcode0 code0_src code0 10k
vmode mode 0 0
vreset reset_src 0 pwl(0 0 50u 0 50.2u {vddh})
rreset reset_src reset_n 10k

* crystal near 50 mV on XI
.param imot=80n
xq xi xo 0 crystal imot={imot}

xdut xi xo ibias code2 code1 code0 en cmp_en settle clk cmp_lo cmp_hi vdda vddl vddh 0 buntick
* STALL held low: the clock-stop detector is not yet joined to the macro
xfsm clk cmp_lo cmp_hi mode reset_n 0 en cmp_en settle vddd 0 fsm_cosim

* CLK into one clock-tree root cell and its wire
xload clk_load clk vddh 0 sg13g2_buf_1
cw_clk clk 0 10f

* Gear at 0.1 us steps adds about 6 kOhm of loss to the crystal (make crystal-loss, which
* runs the bare crystal at the same step and reltol 1e-3) and keeps the period error near
* 40 ppm. Trapezoidal integration rings on the buffer's high-impedance nodes and stops with
* "timestep too small". With the default abstol and chgtol, runs stopped with "timestep too
* small" at clock buffer edges, where the buffer and NBIAS move by picoamperes. abstol
* 0.1 pA and chgtol 1e-15 ran through every such case found. reltol 1e-3 instead of the
* project's 1e-4 takes a third fewer steps, and the figures moved by less than their
* spread over the run. With two more inverters in each comparator's output chain the
* typical run stopped at 2.66 ms with "timestep too small" and no node named; chgtol
* 1e-16 ran through in the same time, and reltol 3e-4 and 5e-4 gave the same figures.
.option method=gear abstol=1e-13 chgtol=1e-16 reltol=1e-3
.param tmax=0.1u
* Every figure is taken over whole CLK periods from 1 ms on, 60 of them (the last 50 for
* the duty, from about 1.3 ms, once the buffer's bias has settled). The run ends three
* periods after the last one.
.param periods=60
.csparam periods={periods}
.tran 0.1u {1m + (periods + 3) / 32768} 0 {tmax}
.control
set num_threads=1
save v(clk) v(ref90) v(vdda) v(vddh) v(xi) v(xo) v(ibias) i(vdda) i(vddl) i(vddh) i(v.xq.vkick)
run

* XI's mean and the supplies' currents settle within 1 ms of the reset's release, the
* clock buffer's bias within another 0.5 ms. Every figure is taken over whole CLK
* periods from 1 ms on.
let n_last = periods + 1
meas tran t_first when v(clk)=v(ref90) td=1m rise=1
meas tran t_last when v(clk)=v(ref90) td=1m rise=$&n_last
let clk_freq_hz = periods / (t_last - t_first)

* analog power over the same periods, logic supply excluded
meas tran ia avg i(vdda) from=$&t_first to=$&t_last
meas tran il avg i(vddl) from=$&t_first to=$&t_last
meas tran ih avg i(vddh) from=$&t_first to=$&t_last
meas tran va avg v(vdda) from=$&t_first to=$&t_last
meas tran vh avg v(vddh) from=$&t_first to=$&t_last
let vdda_nw = -ia * va * 1e9
let vddl_nw = -il * va * 1e9
let vddh_nw = -ih * vh * 1e9
let power_nw = vdda_nw + vddl_nw + vddh_nw

* Motional current amplitude from its rms over ten periods, early and late. The rms
* ignores a single-step spike of the current, which a max and min would read.
meas tran t_early when v(clk)=v(ref90) td=1m rise=1
meas tran t_early_end when v(clk)=v(ref90) td=1m rise=11
let n_late = periods - 9
meas tran t_late when v(clk)=v(ref90) td=1m rise=$&n_late
meas tran t_late_end when v(clk)=v(ref90) td=1m rise=$&n_last
meas tran im_early rms i(v.xq.vkick) from=$&t_early to=$&t_early_end
meas tran im_late rms i(v.xq.vkick) from=$&t_late to=$&t_late_end
let im_early_na = im_early * sqrt(2) * 1e9
let im_late_na = im_late * sqrt(2) * 1e9
let growth_pct = (im_late_na / im_early_na - 1) * 100

* DC points under oscillation, over the last ten periods
meas tran xi_mean avg v(xi) from=$&t_late to=$&t_late_end
meas tran xo_mean avg v(xo) from=$&t_late to=$&t_late_end
meas tran xo_low min v(xo) from=$&t_late to=$&t_late_end
meas tran xo_high max v(xo) from=$&t_late to=$&t_late_end
meas tran nbias_mean avg v(ibias) from=$&t_late to=$&t_late_end
meas tran xi_low min v(xi) from=$&t_late to=$&t_late_end
meas tran xi_high max v(xi) from=$&t_late to=$&t_late_end
meas tran xi_start find v(xi) at=0
let xi_mean_mv = xi_mean * 1000
let xi_peak_mv = (xi_high - xi_low) / 2 * 1000
let xi_shift_mv = (xi_mean - xi_start) * 1000
let drive_nw = 0.5 * (im_late_na * 1e-9)^2 * 30e3 * 1e9
let xo_mean_mv = xo_mean * 1000
let xo_swing_mv = (xo_high - xo_low) * 1000
let nbias_mv = nbias_mean * 1000

print clk_freq_hz power_nw vdda_nw vddl_nw vddh_nw im_early_na im_late_na growth_pct
print xi_mean_mv xi_peak_mv xi_shift_mv xo_mean_mv xo_swing_mv drive_nw nbias_mv

* CLK duty over the last 50 whole periods
let n_duty = 50
let n_start = periods + 1 - n_duty
let clk_half = 0.5 * vh
meas tran clk_start when v(clk)=v(ref90) td=1m rise=$&n_start
let clk_high = 0
let clk_ok = 1
let k = 0
while k <= n_duty
  let t_rise = -1
  meas tran t_rise when v(clk)=$&clk_half rise=1 from=$&clk_start
  if t_rise < 0
    let clk_ok = 0
    break
  end
  if k = 0
    let clk_first = t_rise
  end
  if k = n_duty
    let clk_last = t_rise
    break
  end
  let t_fall = -1
  meas tran t_fall when v(clk)=$&clk_half fall=1 from=$&t_rise
  if t_fall < 0
    let clk_ok = 0
    break
  end
  let clk_high = clk_high + t_fall - t_rise
  let clk_start = t_fall
  let k = k + 1
end
if clk_ok = 1
  let clk_duty_pct = 100 * clk_high / (clk_last - clk_first)
  print clk_duty_pct
else
  echo "oscillator: CLK did not run for the duty's periods"
end
.endc
.end

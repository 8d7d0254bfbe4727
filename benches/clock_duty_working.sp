* clock_duty_working: CLK duty of the whole circuit in continuous mode, crystal started at its working amplitude

.include $ROOT/benches/crystal.sp
.include $ROOT/cells/buntick.sp
.include $ROOT/benches/fsm_cosim.sp

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vddd vddd 0 {vddh}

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

* Working motional current of each corner (make working-amplitude, README, Working
* amplitude): 401 nA at typical, 276 nA at slow_cold, 479 nA at fast_hot. The corners
* differ in VDDA, so the start is chosen by it.
.param imot={vdd < 0.525 ? 276n : (vdd > 0.575 ? 479n : 401n)}
xq xi xo 0 crystal imot={imot}

xdut xi xo ibias code2 code1 code0 en cmp_en settle clk cmp_lo cmp_hi vdda vddl vddh 0 buntick
* STALL held low: the clock-stop detector is not yet joined to the macro
xfsm clk cmp_lo cmp_hi mode reset_n 0 en cmp_en settle vddd 0 fsm_cosim

* CLK into one clock-tree root cell and its wire
xload clk_load clk vddh 0 sg13g2_buf_1
cw_clk clk 0 10f

* integration as in the oscillator bench
.option method=gear abstol=1e-13 chgtol=1e-16 reltol=1e-3

* XI's mean jumps by about 110 mV in the first period after the reset's release, because
* the crystal already swings, and gp walks back with a time constant near 0.4 ms. From
* 1.2 ms the duty is within 0.3% of its settled value (hand run of this deck at typical
* to 2.3 ms), so the figures are taken over 20 periods from there.
.param t_start=1.2m
.param periods=20
.csparam t_start={t_start}
.csparam periods={periods}
.tran 0.1u {t_start + (periods + 2) / 32768} 0 0.1u
.control
set num_threads=1
save v(clk) v(vddh) v(xi) v(xdut.xbuf.gp)
run

let vh = mean(v(vddh))
let clk_half = 0.5 * vh

* duty over whole periods from t_start, and over each half of them
let clk_start = t_start
let clk_high = 0
let clk_ok = 1
let half_periods = floor(periods / 2)
let k = 0
while k <= periods
  let t_rise = -1
  meas tran t_rise when v(clk)=$&clk_half rise=1 from=$&clk_start
  if t_rise < 0
    let clk_ok = 0
    break
  end
  if k = 0
    let clk_first = t_rise
  end
  if k = half_periods
    let clk_middle = t_rise
    let high_first = clk_high
  end
  if k = periods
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
  let duty_first_half_pct = 100 * high_first / (clk_middle - clk_first)
  let duty_second_half_pct = 100 * (clk_high - high_first) / (clk_last - clk_middle)

* XI's amplitude and mean, and the buffer's bias, over the same periods
  meas tran xi_mean avg v(xi) from=$&clk_first to=$&clk_last
  meas tran xi_high max v(xi) from=$&clk_first to=$&clk_last
  meas tran xi_low min v(xi) from=$&clk_first to=$&clk_last
  meas tran xi_start find v(xi) at=0
  meas tran gp_first avg v(xdut.xbuf.gp) from=$&clk_first to=$&clk_middle
  meas tran gp_second avg v(xdut.xbuf.gp) from=$&clk_middle to=$&clk_last
  let xi_peak_mv = 500 * (xi_high - xi_low)
  let xi_mean_mv = 1000 * xi_mean
  let xi_shift_mv = 1000 * (xi_mean - xi_start)
  let gp_drift_mv = 1000 * (gp_second - gp_first)
  print clk_duty_pct duty_first_half_pct duty_second_half_pct
  print xi_peak_mv xi_mean_mv xi_shift_mv gp_drift_mv
else
  echo "clock_duty_working: CLK did not run for the duty's periods"
end
.endc
.end

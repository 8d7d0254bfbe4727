* clock_duty: CLK duty cycle from a 40 mV-peak sine on XI, after the buffer's bias has settled
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param amplitude=0.04
.param mean_step=0.015
.param step_start=0.1m
.param duty_start=0.55m
.csparam duty_start={duty_start}

* supplies, one source per block for the power figures
vbuf vddl_buf 0 {vdd}
vlsl vddl_ls 0 {vdd}
vlsh vddh_ls 0 {vddh}
vhigh vddh 0 {vddh}

* Bias reference: IBIAS from VDDH through a source of finite output impedance into a copy
* of amp_core's composite diode and its 0.5 pF decoupling. The whole amp_core here cost
* three quarters of the run time, and it fed nothing but NBIAS. Against the bench with
* amp_core the duty moved by -0.14% at typical, -0.09% at slow_cold and -0.43% at
* fast_hot, where amp_core's own leakage into NBIAS is missing. The oscillator bench
* has the buffer on the real NBIAS.
ibias vddh nbias 2n
ribias vddh nbias 10g
xref_top nbias nbias ref_mid 0 sg13_lv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xref_bot1 ref_mid nbias 0 0 sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xref_bot2 ref_mid nbias 0 0 sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xcnb nbias 0 cap_cmim w=18.3u l=18.3u

* SETTLE through a kit buffer, high for the first 50 us
vsettle settle_in 0 pulse({vddh} 0 50u 20n 20n 1 2)
xsettle settle settle_in vddh 0 sg13g2_buf_1

* XI: sine behind the crystal's ESR, DC level near the amplifier's (0.33 V at typical)
* The sine starts as SETTLE falls, as in the circuit, where amp_core's own switch shorts
* XI to XO while SETTLE is high. The mean then steps up by 15 mV at 0.1 ms, which is what the
* amplifier's XI mean rises by at 45 mV of amplitude. gp follows the step with a time
* constant of 0.06 to 0.09 ms, so the figures are taken from 0.55 ms on (duty_start): the two
* mismatch samples of the widest duty read within 0.02% of their figures from 0.75 ms. At
* large amplitudes the step comes before SETTLE falls (step_start), because gp follows a step
* of 120 mV with a time constant of 0.25 ms. gp then starts from SETTLE, and in mismatch
* samples it still moved by up to 6 mV between 0.16 and 0.49 ms, so such runs take their
* figures from 0.75 ms.
vmean xi_mean 0 pwl(0 {0.6*vdd} {step_start} {0.6*vdd} {step_start+50u} {0.6*vdd+mean_step})
vxi xi_src xi_mean dc 0 sin(0 {amplitude} 32768 50u)
rxi xi_src xi 30k
cxi xi 0 6p

* device under test
xbuf xi clkl nbias settle vddl_buf 0 clock_buffer
xls clkl clk vddl_ls vddh_ls 0 level_shifter

* CLK load: one clock-tree root cell and its wire
xroot root_out clk vddh 0 sg13g2_buf_1
cwire clk 0 17f

* Gear integration: trapezoidal stops with a timestep too small on nbias at fast_hot.
* Tight tolerances, because gp moves by picoamperes on a 0.3 pF node. reltol 1e-3 stopped
* with a timestep too small on nbias at some corner with every abstol, chgtol and vntol
* tried, so the bench keeps the project's 1e-4. With the switches on st2, mismatch
* sample 23 stopped on nbias at 0.69 ms with chgtol 1e-16 and ran through with 1e-17
* in the same time.
.option method=gear abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
save v(vddh) v(vddl_buf) v(clk) v(xbuf.gp) v(xbuf.st1) i(vbuf) i(vlsl) i(vlsh)
* steps of at most 250 ns: 100 ns took a fifth longer and moved the duty by 0.004%, and
* 0.5 or 1 us saved nothing
let tstop = duty_start + 6.2 / 32768
tran 20n $&tstop 0 250n

let vh = mean(v(vddh))
let vl = mean(v(vddl_buf))
let half = 0.5 * vh
let period = 1 / 32768
let window = 5 * period

* bias settling after the step, from gp averaged over five whole periods
let t_end = tstop - window - 2u
let t_end_last = tstop - 2u
meas tran gp_final avg v(xbuf.gp) from=$&t_end to=$&t_end_last
meas tran st1_final avg v(xbuf.st1) from=$&t_end to=$&t_end_last
let t_a = 0.16m
let t_a_end = t_a + window
let t_b = 0.26m
let t_b_end = t_b + window
meas tran gp_a avg v(xbuf.gp) from=$&t_a to=$&t_a_end
meas tran gp_b avg v(xbuf.gp) from=$&t_b to=$&t_b_end
let gp_offset_mv = 1000 * (gp_final - st1_final)
print gp_offset_mv
let dev_a = gp_a - gp_final
let dev_b = gp_b - gp_final
if dev_b > 0
  if dev_a > dev_b
    let bias_tau_ms = 1000 * (t_b - t_a) / ln(dev_a / dev_b)
    print bias_tau_ms
  else
    echo "clock_duty: gp did not settle after the step in XI's mean"
  end
else
  echo "clock_duty: gp fell through its final value after the step in XI's mean"
end

* duty over five whole cycles at the end of the run
let start = duty_start
let high = 0
let k = 1
let ok = 1
while k <= 6
  let t_rise = -1
  meas tran t_rise when v(clk)=$&half rise=1 from=$&start
  if t_rise < 0
    let ok = 0
    break
  end
  if k = 1
    let first = t_rise
  end
  if k = 6
    let last = t_rise
    break
  end
  let t_fall = -1
  meas tran t_fall when v(clk)=$&half fall=1 from=$&t_rise
  if t_fall < 0
    let ok = 0
    break
  end
  let high = high + t_fall - t_rise
  let start = t_fall
  let k = k + 1
end

if ok = 1
  let duty_pct = 100 * high / (last - first)
  let frequency_hz = 5 / (last - first)
  print duty_pct
  print frequency_hz

* supply power over the same five cycles
  meas tran i_buf avg i(vbuf) from=$&first to=$&last
  meas tran i_lsl avg i(vlsl) from=$&first to=$&last
  meas tran i_lsh avg i(vlsh) from=$&first to=$&last
  let buffer_nw = -1e9 * vl * i_buf
  let shifter_nw = -1e9 * (vl * i_lsl + vh * i_lsh)
  print buffer_nw
  print shifter_nw
else
  echo "clock_duty: CLK did not toggle five times after duty_start"
end
.endc
.end

* clock_watch: trip and release around two clock stops, false pulses over a long run, power
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/32768}
.param edge=0.2u
.param t_start=40u
.param t_stop_low={t_start + 50.75*period}
.param t_run_low={t_stop_low + 55.25*period}
.param t_stop_high={t_run_low + 20.25*period}
.param t_run_high={t_stop_high + 55*period}

* supplies, the detector on its own source
vwatch vddh_watch 0 {vddh}
vhigh vddh 0 {vddh}
vlow vddl 0 {vdd}

* bias reference: IBIAS into a copy of amp_core's composite diode and its decoupling
ibias vddh nbias 2n
ribias vddh nbias 10g
xref_top nbias nbias ref_mid 0 sg13_lv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xref_bot1 ref_mid nbias 0 0 sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xref_bot2 ref_mid nbias 0 0 sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xcnb nbias 0 cap_cmim w=18.3u l=18.3u

* SETTLE through a kit buffer, high for the first 20 us
vsettle settle_in 0 pwl(0 {vddh} 20u {vddh} 20.02u 0)
xsettle settle settle_in vddh 0 sg13g2_buf_1

* clock
* st2 stands for the clock buffer's second stage, and a kit cell on VDDH gives CLK from it,
* inverted as the buffer's last stage and the level shifter give it. The level shifter
* regenerates the buffer's slow edges, so CLK's edges are those of a driver on VDDH in
* either case, and here it took twice the run time. The clock starts as a crystal's does,
* with narrow and missing pulses, runs 50 periods, stops low for 55, runs 20, stops high
* for 55 and runs 15 more. Each stop outlasts the row's 1.5 ms.
vsquare square 0 pulse({vdd} 0 {t_start + 7*period} {edge} {edge} {period/2 - edge} {period})
vfirst first 0 pwl(0 {vdd} {t_start} {vdd} {t_start + edge} 0 {t_start + 2*edge} {vdd}
+ {t_start + 2*period} {vdd} {t_start + 2*period + edge} 0 {t_start + 2*period + 4u} 0 {t_start + 2*period + 4u + edge} {vdd}
+ {t_start + 3*period} {vdd} {t_start + 3*period + edge} 0 {t_start + 3*period + 9u} 0 {t_start + 3*period + 9u + edge} {vdd}
+ {t_start + 5*period} {vdd} {t_start + 5*period + edge} 0 {t_start + 5*period + 12u} 0 {t_start + 5*period + 12u + edge} {vdd}
+ {t_start + 6*period} {vdd} {t_start + 6*period + edge} 0 {t_start + 6*period + 20u} 0 {t_start + 6*period + 20u + edge} {vdd})
bst2 st2 0 v = time < t_start + 7*period ? v(first) : ((time >= t_stop_low && time < t_run_low) ? v(vddl) : ((time >= t_stop_high && time < t_run_high) ? 0 : v(square)))
bclk_in clk_in 0 v = {vddh} * (1 - v(st2) / {vdd})
xdrive clk clk_in vddh 0 sg13g2_buf_1

* CLK pin load
cclk clk 0 20f

* device under test, STALL into the state machine's input cell
xwatch clk stall settle nbias vddh_watch 0 clock_watch
xload stall_cell stall vddh 0 sg13g2_buf_1

* At reltol 1e-3 the deck stopped with "timestep too small" on NBIAS in most runs, always
* with the sink stack in place, so it keeps the configuration's 1e-4.
.option method=gear abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(clk) v(stall) v(vddh) i(vwatch)
tran 0.1u 6.05m 0 5u

let fx = 32768
let t_start = 40u
let t_stop_low = t_start + 50.75 / fx
let t_run_low = t_stop_low + 55.25 / fx
let t_stop_high = t_run_low + 20.25 / fx
let t_run_high = t_stop_high + 55 / fx
let vh = mean(v(vddh)) / 2
let n = length(time)
let m = n - 2
let k = n - 1
let t = time[1,$&k]

* rising edges, as masks on the later sample of each crossing
let c = v(clk) gt vh
let clk_rise = (c[1,$&k] - c[0,$&m]) gt 0.5
let s = v(stall) gt vh
let stall_rise = (s[1,$&k] - s[0,$&m]) gt 0.5

* trip: from the last CLK rise before each stop to STALL's rise, or to the clock's return
* where STALL stayed low
let last_low = vecmax(t * clk_rise * (t lt t_stop_low))
let last_high = vecmax(t * clk_rise * (t lt t_stop_high))
let stall_low = vecmin(t + 1 - stall_rise * (t gt t_stop_low) * (t lt t_run_low))
let stall_high = vecmin(t + 1 - stall_rise * (t gt t_stop_high) * (t lt t_run_high))
if stall_low gt t_run_low
  let stall_low = t_run_low
end
if stall_high gt t_run_high
  let stall_high = t_run_high
end
let trip_low_ms = 1000 * (stall_low - last_low)
let trip_high_ms = 1000 * (stall_high - last_high)
let trip_ms = trip_low_ms
if trip_high_ms gt trip_low_ms
  let trip_ms = trip_high_ms
end

* release: from the first CLK edge after each stop, and the first one of all, to STALL's
* fall. A STALL that was already low counts as no wait, and one that never falls as the
* rest of the run.
let stall_fall = (s[0,$&m] - s[1,$&k]) gt 0.5
let s_late = s[1,$&k]
let t_end = vecmax(t)
meas tran back_first when v(clk)=vh cross=1 td=20u
meas tran back_low when v(clk)=vh cross=1 td=t_run_low
meas tran back_high when v(clk)=vh cross=1 td=t_run_high
let free_first = vecmin(t + 1 - stall_fall * (t gt 20u))
let free_low = vecmin(t + 1 - stall_fall * (t gt t_run_low))
let free_high = vecmin(t + 1 - stall_fall * (t gt t_run_high))
if free_first gt t_end
  let free_first = back_first + (t_end - back_first) * vecmax(s_late * (t gt back_first))
end
if free_low gt t_end
  let free_low = back_low + (t_end - back_low) * vecmax(s_late * (t gt back_low))
end
if free_high gt t_end
  let free_high = back_high + (t_end - back_high) * vecmax(s_late * (t gt back_high))
end
let release_first_us = 1e6 * (free_first - back_first)
let release_low_us = 1e6 * (free_low - back_low)
let release_high_us = 1e6 * (free_high - back_high)
let release_us = release_first_us
if release_low_us gt release_us
  let release_us = release_low_us
end
if release_high_us gt release_us
  let release_us = release_high_us
end

* STALL rises while the clock runs, from the first CLK edge on
let running = (t gt back_first) * (t lt t_stop_low) + (t gt back_low) * (t lt t_stop_high) + (t gt back_high)
let false_pulses = length(t) * mean(stall_rise * running)

* VDDH power over 40 whole periods of the first run
let p_from = back_first + 8 / fx
let p_to = p_from + 40 / fx
meas tran watch_current avg i(vwatch) from=$&p_from to=$&p_to
let power_nw = -2e9 * watch_current * vh
print trip_ms trip_low_ms trip_high_ms release_us release_first_us release_low_us release_high_us false_pulses power_nw
.endc
.end

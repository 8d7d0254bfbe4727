* reenable: XI and XO steps when EN falls and rises with the crystal near 50 mV, and lost CLK edges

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

* EN from the state machine's output cell: low from 4 ms to 9 ms
ven en_src 0 pwl(0 {vddh} 4m {vddh} 4.0002m 0 9m 0 9.0002m {vddh})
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
.option method=gear abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(clk) v(xi) v(xo) v(vddh) i(v.xq.vkick)
tran 0.1u 12m
write reenable.raw v(clk) v(xi) v(xo) v(vddh) i(v.xq.vkick)

* means over one crystal period either side of each EN edge
let period = 1 / 32768
let t_fall = 4m
let t_rise = 9m
let a = t_fall - period
let b = t_fall + period
meas tran xi_before_fall avg v(xi) from=$&a to=$&t_fall
meas tran xi_after_fall avg v(xi) from=$&t_fall to=$&b
meas tran xo_before_fall avg v(xo) from=$&a to=$&t_fall
meas tran xo_after_fall avg v(xo) from=$&t_fall to=$&b
let a = t_rise - period
let b = t_rise + period
meas tran xi_before_rise avg v(xi) from=$&a to=$&t_rise
meas tran xi_after_rise avg v(xi) from=$&t_rise to=$&b
meas tran xo_before_rise avg v(xo) from=$&a to=$&t_rise
meas tran xo_after_rise avg v(xo) from=$&t_rise to=$&b
let xi_step_fall_mv = 1e3 * (xi_after_fall - xi_before_fall)
let xo_step_fall_mv = 1e3 * (xo_after_fall - xo_before_fall)
let xi_step_rise_mv = 1e3 * (xi_after_rise - xi_before_rise)
let xo_step_rise_mv = 1e3 * (xo_after_rise - xo_before_rise)
print xi_step_fall_mv xo_step_fall_mv xi_step_rise_mv xo_step_rise_mv

* motional current amplitude before and after the off interval
meas tran im_before_max max i(v.xq.vkick) from=3m to=4m
meas tran im_before_min min i(v.xq.vkick) from=3m to=4m
meas tran im_after_max max i(v.xq.vkick) from=11m to=12m
meas tran im_after_min min i(v.xq.vkick) from=11m to=12m
let im_before_na = 0.5e9 * (im_before_max - im_before_min)
let im_after_na = 0.5e9 * (im_after_max - im_after_min)
print im_before_na im_after_na

* rising crossings of the motional current and of CLK at VDDH/2, from 3 ms
let motional = i(v.xq.vkick)
let clk_above = v(clk) - 0.5 * v(vddh)
let n = length(time)
let last = n - 1
let before_last = n - 2
let motional_up = motional gt 0
let clk_up = clk_above gt 0
let motional_rises = motional_up[1,$&last] gt motional_up[0,$&before_last]
let clk_rises = clk_up[1,$&last] gt clk_up[0,$&before_last]
let events = (motional_rises + 2 * clk_rises) * (time[1,$&last] ge 3m)

* Each cycle runs from one rising crossing of the motional current to the next, and its
* CLK edge is the first one inside it. The cycle still open at the end of the run is
* dropped, so an edge that falls after the run's end is never counted as lost.
let crossing = vector(500) * 0
let lag = vector(500) * 0 - 1
let cycles = 0
let open = 0
let edge_seen = 0
let extra_open = 0
let lost_edges = 0
let extra_edges = 0
let k = 0
while k < last
  if events[$&k] > 0
    let p = k
    let q = k + 1
    let step = time[$&q] - time[$&p]
    if events[$&k] ne 2
      let t_cross = time[$&p] + step * motional[$&p] / (motional[$&p] - motional[$&q])
      if open = 1
        if edge_seen = 0
          let lost_edges = lost_edges + 1
          let t_lost = crossing[$&cycles]
          echo "reenable: lost edge in cycle $&cycles from $&t_lost s"
        end
        let extra_edges = extra_edges + extra_open
        let cycles = cycles + 1
      end
      if cycles < 500
        let crossing[$&cycles] = t_cross
      end
      let open = 1
      let edge_seen = 0
      let extra_open = 0
    end
    if (events[$&k] ge 2) and (open = 1)
      if edge_seen = 0
        let t_edge = time[$&p] + step * clk_above[$&p] / (clk_above[$&p] - clk_above[$&q])
        if cycles < 500
          let lag[$&cycles] = t_edge - crossing[$&cycles]
        end
        let edge_seen = 1
      else
        let extra_open = extra_open + 1
      end
    end
  end
  let k = k + 1
end
if cycles > 499
  echo "reenable: more than 500 crystal cycles, vectors too short"
  let lost_edges = -1
end
print cycles lost_edges extra_edges

* settled lag with EN high before, EN low, and EN high after
let sum_before = 0
let count_before = 0
let sum_low = 0
let count_low = 0
let sum_after = 0
let count_after = 0
let lag_min = 1
let lag_max = -1
let j = 0
while j < cycles
  let t = crossing[$&j]
  let l = lag[$&j]
  if l ge 0
    if l < lag_min
      let lag_min = l
    end
    if l > lag_max
      let lag_max = l
    end
    if (t ge 3.5m) and (t < t_fall)
      let sum_before = sum_before + l
      let count_before = count_before + 1
    end
    if (t ge 8.5m) and (t < t_rise)
      let sum_low = sum_low + l
      let count_low = count_low + 1
    end
    if t ge 11.5m
      let sum_after = sum_after + l
      let count_after = count_after + 1
    end
  end
  let j = j + 1
end
let lag_before_fall_us = 1e6 * sum_before / count_before
let lag_en_low_us = 1e6 * sum_low / count_low
let lag_after_rise_us = 1e6 * sum_after / count_after
let phase_step_fall_us = lag_en_low_us - lag_before_fall_us
let phase_step_rise_us = lag_after_rise_us - lag_en_low_us
let lag_min_us = 1e6 * lag_min
let lag_max_us = 1e6 * lag_max
print lag_before_fall_us lag_en_low_us lag_after_rise_us lag_min_us lag_max_us
print phase_step_fall_us phase_step_rise_us

* Settling: from the EN edge to the first cycle after which every lag stays within
* 20 ns of the settled value, up to the end of that value's averaging window.
let settle_fall = -1
let settle_rise = -1
let first_after_fall = -1
let first_after_rise = -1
let j = 0
while j < cycles
  let t = crossing[$&j]
  let l = lag[$&j]
  if (t ge t_fall) and (t < t_rise)
    if first_after_fall < 0
      let first_after_fall = l
    end
    if (l < 0) or (abs(1e6 * l - lag_en_low_us) > 0.02)
      let settle_fall = -1
    else
      if settle_fall < 0
        let settle_fall = t - t_fall
      end
    end
  end
  if t ge t_rise
    if first_after_rise < 0
      let first_after_rise = l
    end
    if (l < 0) or (abs(1e6 * l - lag_after_rise_us) > 0.02)
      let settle_rise = -1
    else
      if settle_rise < 0
        let settle_rise = t - t_rise
      end
    end
  end
  let j = j + 1
end
let lag_first_after_fall_us = 1e6 * first_after_fall
let lag_first_after_rise_us = 1e6 * first_after_rise
let settle_fall_ms = 1e3 * settle_fall
let settle_rise_ms = 1e3 * settle_rise
print lag_first_after_fall_us lag_first_after_rise_us settle_fall_ms settle_rise_ms
.endc
.end

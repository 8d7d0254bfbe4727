* buffer_startup: power-up to the first full-swing CLK edge, 40 mV-peak sine on XI
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param amplitude=0.04

* supplies ramp from 0 V in 10 us
vlow vdda 0 pwl(0 0 10u {vdd})
vhigh vddh 0 pwl(0 0 10u {vddh})

* bias reference, IBIAS from VDDH through a source of finite output impedance
ibias vddh nbias 2n
ribias vddh nbias 10g
xamp amp_xi amp_xo nbias vddh 0 vddh vddh settle vdda vddh 0 amp_core
camp_xi amp_xi 0 6p
camp_xo amp_xo 0 6p

* SETTLE through a kit buffer, high for the first 100 us
vsettle settle_in 0 pwl(0 0 10u {vddh} 100u {vddh} 100.02u 0)
xsettle settle settle_in vddh 0 sg13g2_buf_1

* XI: DC level from VDDA through a divider, swing behind the crystal's ESR
* The sine starts as SETTLE falls: while SETTLE is high the amplifier's own switch
* shorts XI to XO, so the crystal current leaves no swing on XI.
rtop vdda xi_dc 10k
rbottom xi_dc 0 10k
vxi xi_src xi_dc dc 0 sin(0 {amplitude} 32768 100u)
rxi xi_src xi 30k
cxi xi 0 6p

* device under test
xbuf xi clkl nbias settle vdda 0 clock_buffer
xls clkl clk vdda vddh 0 level_shifter

* CLK load: one clock-tree root cell and its wire
xroot root_out clk vddh 0 sg13g2_buf_1
cwire clk 0 17f

* Gear integration: trapezoidal stops with a timestep too small on nbias at fast_hot.
* Tight tolerances, because gp moves by picoamperes on a 0.3 pF node.
.option method=gear abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(vddh) v(clk) v(xi) v(clkl) v(xbuf.gp) v(xbuf.gn) v(xbuf.st1) v(settle) v(nbias)
tran 20n 600u 0 100n uic

* first CLK rise from below 10% to above 90% of VDDH after SETTLE falls
let vh = v(vddh)[length(v(vddh)) - 1]
let low = 0.1 * vh
let high = 0.9 * vh
let t_clean = 100.1u
meas tran v_release find v(clk) at=$&t_clean
if v_release > low
  let t_low = -1
  meas tran t_low when v(clk)=$&low fall=1 from=$&t_clean
  let t_clean = t_low
end
* The edge counts only if the two periods after it are within 10% of the crystal's,
* because the release itself can flip CLK once before the clock runs.
let period = 1 / 32768
let t_edge = -1
let k = 0
let start = t_clean
let rises = vector(12)
while k < 12
  let t_rise = -1
  meas tran t_rise when v(clk)=$&high rise=1 from=$&start
  if t_rise < 0
    break
  end
  let rises[k] = t_rise
  if k >= 2
    let p1 = rises[k - 1] - rises[k - 2]
    let p2 = rises[k] - rises[k - 1]
    if abs(p1 - period) < 0.1 * period
      if abs(p2 - period) < 0.1 * period
        let t_edge = rises[k - 2]
        break
      end
    end
  end
  let t_fall = -1
  meas tran t_fall when v(clk)=$&low fall=1 from=$&t_rise
  if t_fall < 0
    break
  end
  let start = t_fall
  let k = k + 1
end
if t_edge > 0
  let first_edge_ms = t_edge * 1e3
  print first_edge_ms
else
  echo "buffer_startup: no regular full-swing CLK within 600 us"
end
.endc
.end

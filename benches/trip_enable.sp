* trip_enable: comparator thresholds just after the blanking that follows a long time with CMP_EN low
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing: SETTLE falls at tset, CMP_EN rises at ten, the state machine's blanking lasts nblank cycles
.param fx=32768
.param tset=20u
.param ten=40u
.param nblank=34
.param tb={ten + nblank / fx}
.csparam fx={fx}
.csparam ten={ten}
.csparam tb={tb}

* run settings, changed by the control part: CMP_EN held high from the operating point (held = 1)
* or low there and rising at ten; per copy a sine from ts whose amplitude grows by da each cycle
.param held=1
.param ts=40u
.param a_lo=0
.param da_lo=0
.param a_hi=0
.param da_hi=0
.param tl={tb}

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* IBIAS for each copy: 2 nA from VDDH with 10 GOhm of output resistance, as in the
* oscillator bench. A PMOS mirror fed by an ideal 2 nA stopped with a timestep too small
* on its diode node.
ibias_lo vddh nbias_lo 2n
rbias_lo vddh nbias_lo 10G
ibias_hi vddh nbias_hi 2n
rbias_hi vddh nbias_hi 10G

* The sine starts at a PWL edge, so that the step lands on a breakpoint: a bare start inside the
* B-source made ngspice stop with 'timestep too small' there.
vsine sine_on 0 pwl(0 0 {ts} 0 {ts + 10n} 1)

* SETTLE and CMP_EN inputs
vset_in set_in 0 pwl(0 {vddh} {tset} {vddh} {tset + 2n} 0)
ven_in en_in 0 pwl(0 {held * vddh} {ten} {held * vddh} {ten + 2n} {vddh})

* Two copies of the trip bench's circuit, each on its own XI: the sine of copy "lo" reaches the
* lower threshold right after the blanking, that of copy "hi" the upper one.
xa_lo xi_lo xo_lo nbias_lo vddh 0 vddh vddh 0 vdda vddh 0 amp_core
cxo_lo xo_lo 0 6p
c0_lo xi_lo xo_lo 1.5p
rbleed_lo xo_lo xi_lo 100g
bsrc_lo xs_lo 0 v = {vdd} - 0.34 + v(sine_on) * (a_lo + da_lo * (time - ts) * fx) * sin(6.283185307 * fx * (time - ts))
rs_lo xs_lo xi_lo 30k
cxi_lo xi_lo 0 6p
xbset_lo settle_lo set_in vddh 0 sg13g2_buf_1
xben_lo cmp_en_lo en_in vddh 0 sg13g2_buf_1
xlo_lo xi_lo outlo_lo cmp_en_lo settle_lo nbias_lo vddh 0 comparator_lo
xhi_lo xi_lo outhi_lo cmp_en_lo settle_lo nbias_lo vddh 0 comparator_hi
xllo_lo ylo_lo outlo_lo vddh 0 sg13g2_inv_1
xlhi_lo yhi_lo outhi_lo vddh 0 sg13g2_inv_1

xa_hi xi_hi xo_hi nbias_hi vddh 0 vddh vddh 0 vdda vddh 0 amp_core
cxo_hi xo_hi 0 6p
c0_hi xi_hi xo_hi 1.5p
rbleed_hi xo_hi xi_hi 100g
bsrc_hi xs_hi 0 v = {vdd} - 0.34 + v(sine_on) * (a_hi + da_hi * (time - ts) * fx) * sin(6.283185307 * fx * (time - ts))
rs_hi xs_hi xi_hi 30k
cxi_hi xi_hi 0 6p
xbset_hi settle_hi set_in vddh 0 sg13g2_buf_1
xben_hi cmp_en_hi en_in vddh 0 sg13g2_buf_1
xlo_hi xi_hi outlo_hi cmp_en_hi settle_hi nbias_hi vddh 0 comparator_lo
xhi_hi xi_hi outhi_hi cmp_en_hi settle_hi nbias_hi vddh 0 comparator_hi
xllo_hi ylo_hi outlo_hi vddh 0 sg13g2_inv_1
xlhi_hi yhi_hi outhi_hi vddh 0 sg13g2_inv_1

* Latches that end a run once each copy's comparator under test has fired after tl
blatch_lo 0 fired_lo i = (time > tl && v(outlo_lo) > vddh / 2) ? 1u : 0
cfired_lo fired_lo 0 1p
rfired_lo fired_lo 0 1t
blatch_hi 0 fired_hi i = (time > tl && v(outhi_hi) > vddh / 2) ? 1u : 0
cfired_hi fired_hi 0 1p
rfired_hi fired_hi 0 1t
bdone done 0 v = min(v(fired_lo), v(fired_hi))

* Gear, as in the trip bench. NBIAS moves by picoamperes when CMP_EN switches the
* comparators' bias copies, and the runs stopped there with a timestep too small until
* abstol and chgtol were tightened as in the oscillator bench. reltol 3e-4: at 5e-4 the
* fast_hot run with CMP_EN held high stops with a timestep too small on the lower
* comparator's X1 in copy hi, and at 5e-4 with steps of up to 1 us on copy hi's NBIAS.
.option method=gear abstol=1e-13 chgtol=1e-15 reltol=3e-4

.control
set num_threads=1
* Steps of up to 2 us keep the 1 ms of blanking cheap; the sine's own truncation error holds
* them near 0.3 us while it runs. reset clears every save and stop, so each run repeats them.
let tmax = 2e-6
let da = 0.00025
let nlead = 4
let nafter = 28

* coarse thresholds
* CMP_EN held high, 1.5 mV a cycle from 32 mV on copy lo and from 50 mV on copy hi
alterparam held=1
alterparam ts=40u
alterparam tl=40u
alterparam a_lo=0.032
alterparam da_lo=0.0015
alterparam a_hi=0.05
alterparam da_hi=0.0015
reset
save v(vddh) v(outlo_lo) v(outhi_lo) v(outlo_hi) v(outhi_hi) v(done) v(sine_on)
stop when v(done) > 0.5
tran 0.2u 1.4m 0 $&tmax
let vh = vecmax(v(vddh)) / 2
let n = length(time)
let m = n - 2
let k = n - 1
let t = time[1,$&k]
let d = v(outlo_lo) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let te = vecmin(t + 10 * (1 - e))
let lo_coarse = 0.032 + 0.0015 * (floor((te - 40e-6) * fx) + 0.25)
let ok = te lt 1
let d = v(outhi_hi) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let te = vecmin(t + 10 * (1 - e))
let hi_coarse = 0.05 + 0.0015 * (floor((te - 40e-6) * fx) + 0.25)
let ok = ok * (te lt 1)
setplot const
let vh = tran1.vh
let coarse_ok = tran1.ok
let lo_coarse = tran1.lo_coarse
let hi_coarse = tran1.hi_coarse

* Fine ramps at da a cycle from nlead cycles before the end of the blanking. Each copy's steady
* threshold lies 2.5 to 4 mV above its amplitude at the end of the blanking. A comparator that
* fires in the first cycle after the blanking gives that cycle's amplitude, which then bounds its
* threshold from above and lies more than 2 mV below the steady one.
if coarse_ok > 0.5
let ts = tb - nlead / fx
let a_lo = lo_coarse - 0.004 - nlead * da
let a_hi = hi_coarse - 0.004 - nlead * da
let tstop = tb + nafter / fx
alterparam ts = $&ts
alterparam a_lo = $&a_lo
alterparam da_lo = $&da
alterparam a_hi = $&a_hi
alterparam da_hi = $&da
alterparam tl = $&tb


* steady thresholds: CMP_EN high from the operating point on
alterparam held=1
reset
save v(vddh) v(outlo_lo) v(outhi_lo) v(outlo_hi) v(outhi_hi) v(done) v(sine_on)
stop when v(done) > 0.5
tran 0.2u $&tstop 0 $&tmax
let n = length(time)
let m = n - 2
let k = n - 1
let t = time[1,$&k]
let cyc = (t - ts) * fx
let phase = cyc - floor(cyc)
let amp_lo = (t gt ts) * (a_lo + da * (floor(cyc) + 0.25))
let amp_hi = (t gt ts) * (a_hi + da * (floor(cyc) + 0.25))
let late = t gt tb
let d = v(outlo_lo) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let te = vecmin(t + 10 * (1 - e * late))
let c = floor((te - ts) * fx)
let lo_steady = a_lo + da * (c + 0.25)
let ok = (te lt 1) * (c ge nlead)
let d = v(outhi_hi) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let te = vecmin(t + 10 * (1 - e * late))
let c = floor((te - ts) * fx)
let hi_steady = a_hi + da * (c + 0.25)
let ok = ok * (te lt 1) * (c ge nlead)
setplot const
let steady_ok = tran2.ok
let lo_steady = tran2.lo_steady
let hi_steady = tran2.hi_steady

* after the enable: CMP_EN low at the operating point, rising at ten
alterparam held=0
reset
save v(vddh) v(outlo_lo) v(outhi_lo) v(outlo_hi) v(outhi_hi) v(done) v(sine_on)
stop when v(done) > 0.5
tran 0.2u $&tstop 0 $&tmax
let n = length(time)
let m = n - 2
let k = n - 1
let t = time[1,$&k]
let cyc = (t - ts) * fx
let phase = cyc - floor(cyc)
let amp_lo = (t gt ts) * (a_lo + da * (floor(cyc) + 0.25))
let amp_hi = (t gt ts) * (a_hi + da * (floor(cyc) + 0.25))
let late = t gt tb
let blank = (t gt ten) * (1 - late)
let d = v(outlo_lo) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let te = vecmin(t + 10 * (1 - e * late))
let c = floor((te - ts) * fx)
let lo_enable = a_lo + da * (c + 0.25)
let ok = (te lt 1) * (c ge nlead)
* an edge is false when its cycle's peak lies more than 2 mV below the comparator's steady
* threshold, or when it comes in the last quarter of a cycle, away from any peak
let false = e * (((amp_lo lt (lo_steady - 0.002)) + (phase ge 0.75)) gt 0)
let d = v(outlo_hi) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let false = false + e * (((amp_hi lt (lo_steady - 0.002)) + (phase ge 0.75)) gt 0)
let d = v(outhi_lo) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let false = false + e * (((amp_lo lt (hi_steady - 0.002)) + (phase ge 0.75)) gt 0)
let d = v(outhi_hi) gt vh
let e = (d[1,$&k] - d[0,$&m]) gt 0.5
let false = false + e * (((amp_hi lt (hi_steady - 0.002)) + (phase ge 0.75)) gt 0)
let te = vecmin(t + 10 * (1 - e * late))
let c = floor((te - ts) * fx)
let hi_enable = a_hi + da * (c + 0.25)
let ok = ok * (te lt 1) * (c ge nlead)
let false_late = mean(false * late) * length(t)
let false_blank = mean(false * blank) * length(t)
setplot const
let enable_ok = tran3.ok
end

* a threshold that was not found leaves its figure unprinted
if coarse_ok > 0.5
if steady_ok > 0.5
  let lo_steady_mv = lo_steady * 1000
  let hi_steady_mv = hi_steady * 1000
  print lo_steady_mv hi_steady_mv
  let false_pulses = tran3.false_late
  let blank_pulses = tran3.false_blank
  print false_pulses blank_pulses
  if enable_ok > 0.5
    let lo_shift_mv = (tran3.lo_enable - lo_steady) * 1000
    let hi_shift_mv = (tran3.hi_enable - hi_steady) * 1000
    print lo_shift_mv hi_shift_mv
  end
end
end
.endc
.end

* threshold_graze: comparator edges while the amplitude creeps across each threshold by 0.2 mV a cycle
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sine from t0: 80 cycles from 38 mV across the lower threshold, then 110 cycles from
* 55 mV across the upper one, 0.2 mV more each cycle (trip points over the corners are
* 42 to 51 mV and 59 to 74 mV)
.param fx=32768
.param tset=20u
.param t0=40u
.param alo=0.038
.param ahi=0.055
.param nlo=80
.param da=0.0002

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* IBIAS: 2 nA from VDDH through a real source, a PMOS mirror (1:1, L = 10 um) fed by an ideal 2 nA
iref pref 0 2n
xpref pref pref vddh vddh sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xpout nbias pref vddh vddh sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* amplifier core: enabled, code 011, XO with the crystal's 6 pF pin and 1.5 pF shunt capacitance
* (the motional branch is left out: the bench drives XI itself). Its SETTLE stays low: the operating
* point settles it, and its settle switches would pull XI off the bench's DC level while SETTLE is
* high, so that the comparators would settle to a level that XI then leaves. The 100 GOhm bleed
* gives XO a DC path in case amp_core has none; it is far weaker than its pseudo-resistor.
xa xi xo nbias vddh 0 vddh vddh 0 vdda vddh 0 amp_core
cxo xo 0 6p
c0 xi xo 1.5p
rbleed xo xi 100g

* XI: DC level from VDDA (the amplifier's PMOS VSG below it) plus the sine, through 30 kOhm, with
* the crystal's 6 pF pin capacitance
bsrc xs 0 v = {vdd} - 0.34 + (time > t0 ? ((time - t0) * fx < nlo ? alo + da * floor((time - t0) * fx) : ahi + da * floor((time - t0) * fx - nlo)) * sin(6.283185307 * fx * (time - t0)) : 0)
rs xs xi 30k
cxi xi 0 6p

* SETTLE and CMP_EN through kit buffers; SETTLE high until tset, CMP_EN high throughout
vset_in set_in 0 pwl(0 {vddh} {tset} {vddh} {tset + 2n} 0)
xbset settle set_in vddh 0 sg13g2_buf_1
ven_in en_in 0 {vddh}
xben cmp_en en_in vddh 0 sg13g2_buf_1

xlo xi outlo cmp_en settle nbias vddh 0 comparator_lo
xhi xi outhi cmp_en settle nbias vddh 0 comparator_hi
* each OUT drives a kit cell, as the state machine's input does
xllo ylo outlo vddh 0 sg13g2_inv_1
xlhi yhi outhi vddh 0 sg13g2_inv_1

* Gear, as in the trip bench, where trapezoidal integration stopped in 1 sample of 30. With the
* default charge tolerance a step spanned a whole OUT edge, which then read up to 40 ns, so the
* tolerance is below the few fC that a minimum inverter's node moves. With it alone the typical
* run stopped with a timestep too small on the bias mirror, so abstol is tightened as in the
* oscillator bench.
.option method=gear chgtol=1e-17 abstol=1e-13

.control
set num_threads=1
save v(outlo) v(outhi) v(vddh)
tran 0.2u 5.84m 0 0.5u
meas tran vhmean avg v(vddh) from=0 to=40u
let v10 = 0.1 * vhmean
let v50 = 0.5 * vhmean
let v90 = 0.9 * vhmean
let period = 1 / 32768

* For each OUT: rising and falling edges counted at 10% and at 90% of VDDH (a runt
* pulse makes the counts differ), the slowest 10-90% edge, and the shortest time
* between two rising edges, which is about one period when each cycle gives one
* pulse. A failed meas keeps its old value, so each result starts at -1.
* OUT of comparator_lo
let lo_n10 = 0
let lo_n90 = 0
let lo_nf10 = 0
let lo_slow_ns = 0
let lo_gap = 1
let lo_tlast = -1
let k = 1
while k < 400
  let ta = -1
  meas tran ta when v(outlo)=$&v10 rise=$&k
  if ta < 0
    break
  end
  let lo_n10 = k
  let k = k + 1
end
let k = 1
while k < 400
  let tb = -1
  meas tran tb when v(outlo)=$&v90 rise=$&k
  if tb < 0
    break
  end
  let lo_n90 = k
  if lo_tlast > 0
    if tb - lo_tlast < lo_gap
      let lo_gap = tb - lo_tlast
    end
  end
  let lo_tlast = tb
  let er = -1
  let ef = -1
  meas tran er trig v(outlo) val=$&v10 rise=$&k targ v(outlo) val=$&v90 rise=$&k
  meas tran ef trig v(outlo) val=$&v90 fall=$&k targ v(outlo) val=$&v10 fall=$&k
  if er > lo_slow_ns * 1e-9
    let lo_slow_ns = er * 1e9
  end
  if ef > lo_slow_ns * 1e-9
    let lo_slow_ns = ef * 1e9
  end
  let k = k + 1
end
let k = 1
while k < 400
  let tc = -1
  meas tran tc when v(outlo)=$&v10 fall=$&k
  if tc < 0
    break
  end
  let lo_nf10 = k
  let k = k + 1
end
let lo_min_gap_periods = lo_gap / period
print lo_n10 lo_n90 lo_nf10 lo_slow_ns lo_min_gap_periods

* OUT of comparator_hi
let hi_n10 = 0
let hi_n90 = 0
let hi_nf10 = 0
let hi_slow_ns = 0
let hi_gap = 1
let hi_tlast = -1
let k = 1
while k < 400
  let ta = -1
  meas tran ta when v(outhi)=$&v10 rise=$&k
  if ta < 0
    break
  end
  let hi_n10 = k
  let k = k + 1
end
let k = 1
while k < 400
  let tb = -1
  meas tran tb when v(outhi)=$&v90 rise=$&k
  if tb < 0
    break
  end
  let hi_n90 = k
  if hi_tlast > 0
    if tb - hi_tlast < hi_gap
      let hi_gap = tb - hi_tlast
    end
  end
  let hi_tlast = tb
  let er = -1
  let ef = -1
  meas tran er trig v(outhi) val=$&v10 rise=$&k targ v(outhi) val=$&v90 rise=$&k
  meas tran ef trig v(outhi) val=$&v90 fall=$&k targ v(outhi) val=$&v10 fall=$&k
  if er > hi_slow_ns * 1e-9
    let hi_slow_ns = er * 1e9
  end
  if ef > hi_slow_ns * 1e-9
    let hi_slow_ns = ef * 1e9
  end
  let k = k + 1
end
let k = 1
while k < 400
  let tc = -1
  meas tran tc when v(outhi)=$&v10 fall=$&k
  if tc < 0
    break
  end
  let hi_nf10 = k
  let k = k + 1
end
let hi_min_gap_periods = hi_gap / period
print hi_n10 hi_n90 hi_nf10 hi_slow_ns hi_min_gap_periods

.endc
.end

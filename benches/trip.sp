* trip: both comparators on one XI, slowly growing 32.768 kHz sine; prints hi - lo trip amplitude
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sine from t0, amplitude a0 + da per cycle (the control part repeats these numbers)
.param fx=32768
.param tset=20u
.param t0=40u
.param a0=0.03
.param da=0.001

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

* XI: DC level from VDDA (the amplifier's PMOS VSG below it) plus a sine from t0 whose amplitude
* grows by da each cycle, through 30 kOhm, with the crystal's 6 pF pin capacitance
bsrc xs 0 v = {vdd} - 0.34 + (time > t0 ? (a0 + da * (time - t0) * fx) * sin(6.283185307 * fx * (time - t0)) : 0)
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

* Trapezoidal integration stopped with 'timestep too small' on the lower OTA output in
* 1 of 30 mismatch samples at typical. The bench has no crystal, so Gear costs nothing here.
* reltol 5e-4 rather than the project's 1e-4 takes half the time. At 1e-3, 2 of 90 runs
* stopped with a timestep too small (on xlo.gx and on nbias). With the present comparators
* none of the 90 stopped at 3e-4 or at 5e-4, and the two gave the same spread.
.option method=gear reltol=5e-4

.control
set num_threads=1
* t0 = 40 us, a0 = 30 mV and da = 1 mV per cycle are repeated from the .params above
let t0 = 40e-6
let fx = 32768
let a0 = 0.03
let da = 0.001
save v(xi) v(outlo) v(outhi) v(vddh)
* ramp up to 100 mV (70 cycles); the run stops once the upper OUT passes 1.0 V, above VDDH/2 at every corner.
* Steps of at most 0.5 us: with 1 us an earlier version of the comparators stopped with 'timestep too
* small' in about 1 run of 150, just as a comparator started to fire.
stop when v(outhi) > 1.0
tran 0.2u 2.18m 0 0.5u
meas tran vhmean avg v(vddh) from=0 to=$&t0
let vh = vhmean / 2
meas tran ximean avg v(xi) from=30u to=$&t0
meas tran prelo max v(outlo) from=25u to=$&t0
meas tran prehi max v(outhi) from=25u to=$&t0
* a failed meas keeps its old value: each result starts at -1, and all must be found to print
let tlo = -1
let thi = -1
meas tran tlo when v(outlo)=$&vh rise=1 from=$&t0
meas tran thi when v(outhi)=$&vh rise=1 from=$&t0
if (tlo > 0) & (thi > 0) & (prelo < vh) & (prehi < vh)
* the edge belongs to the peak of cycle k = floor((t - t0) * fx): from that cycle's rising
* zero crossing to the next one; that peak's amplitude is a0 + da * (k + 0.25)
  let klo = floor((tlo - t0) * fx)
  let khi = floor((thi - t0) * fx)
* an edge caused by XI comes while XI is above its mean (first half of the cycle) or
* shortly after; one in the last quarter of the cycle is not a trip, so nothing is printed
  let plo = (tlo - t0) * fx - klo
  let phi = (thi - t0) * fx - khi
  if (plo < 0.75) & (phi < 0.75)
    let lo_mv = (a0 + da * (klo + 0.25)) * 1000
    let hi_mv = (a0 + da * (khi + 0.25)) * 1000
    let difference_mv = hi_mv - lo_mv
    print lo_mv hi_mv difference_mv
  end
end
.endc
.end

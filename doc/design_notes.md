# Design notes

Failures met while building buntick, each with its cause and the fix that went in. Figures are from the schematic, from `signoff sim` runs of the bench each note names. The integration checks of the crystal alone and the amplifier-with-crystal growth runs were hand ngspice runs of the same cells and crystal model, which are not kept in the project.

## Amplifier

**Junction areas given in square microns.** The first amp_core netlist wrote `as=0.28u`, which ngspice reads as 0.28e-6 m², so every source and drain carried about 150 pF of junction. The SETTLE switch across XO and XI then looked like 160 pF between the crystal pins and the rneg bench read +26 Ohm. Areas are now written in `p` (square microns as 1e-12 m²), and perimeters stay in `u`.

**Gate leakage on XI against a diode-connected pseudo-resistor.** A pair of back-to-back PMOS at VGS = 0 is tens of GOhm at 27 C and spans about two decades over the corners. About 2 pA of gate current from the PMOS gain devices pulled XI 60 to 200 mV above XO, so XO sat near SN and the NMOS gain devices had under 1 UT of VDS. The feedback pseudo-resistor became a tracking one, whose conductance is set by a copy of the bias current instead of by leakage.

**Tracking pseudo-resistor built on a PMOS diode below XO.** The first tracking version hung a PMOS diode from XO and pulled 0.3 nA out of it. At slow_cold XO sits near 0.2 V, which leaves the diode and its sink no room, so the gate of the series devices fell to VSS and the feedback nearly opened. Under oscillation XO then drifted to 70 mV, the legs starved and the crystal decayed by 12% in 6 ms. The diode is now an NMOS sitting on XO and fed 0.3 nA from VDDH, five copies of it in series form the resistor, and a 0.5 pF capacitor from XO to their gate keeps the diode from peak-detecting XO's swing.

**Keeper swamped by the tracking current.** With the legs off, the 0.3 nA that the NMOS diode pours into XO is more than the 0.19 nA keeper can sink, so XI rose to 0.94 V (legs bench, EN low). An equal sink unit now takes the current back out of XO, and XI moves by 16 mV at typical and 57 mV at fast_hot when EN falls.

**GIDL from a PMOS SETTLE switch on NG.** A minimum-length PMOS switch with its gate at 1.2 V and its drain at NG (0.1 V) injected enough band-to-band current to hold NG near 0.35 V, so the NMOS gain devices were overdriven and XO fell to SN. The NG switch is now an NMOS driven by SETTLE. NG needs only about 60 MOhm to VSS at the crystal frequency (the coupling corner), so an NMOS pseudo-resistor at VGS = 0 replaces the planned GOhm device there.

**PMOS leg switch in the drain starved the leg at slow_cold.** With its gate at 0 V and its source at XO (about 0.2 V at ss, 0.50 V, 0 C) the switch was deep in weak inversion, so code 011 drew 2.5 nA and Rneg was positive. The PMOS switches now sit between VDDA and the gain devices' sources, where the gate sees all of VDDA. The NMOS switches stay in the drains, as the plan has them, to keep SN undisturbed.

**PMOS VSG too large for 0.50 V at slow_cold.** At W/L 0.4 the PMOS needed about 0.36 V at 3 nA, which left no room under XO for the NMOS and the sink. The unit PMOS is now W/L 1.6 (4 um by 2.5 um, 10 um² of gate), which keeps VSD at 4.6 UT at fast_hot and gives -169 to -177 kOhm at the three corners (rneg bench, schematic, no comparator or buffer load yet).

**Leakage at fast_hot: narrow sinks and wide switches.** The whole circuit drew 15 nA from VDDA at fast_hot with code 011 and 2.2 nA with EN low (15% of the running current), where the plan has 9.2 and 0.2 nA. Device currents from an operating point at fast_hot showed three paths. The keeper's sink (0.15 by 32 um) and the two 0.3 nA sinks of the tracking pseudo-resistor (0.15 by 20 um) drew 0.9 and 2.1 nA, because narrow-width effects lower their threshold against the 0.5 um reference. The off sink switches (1, 2 and 4 um wide) leaked 1.5 nA from SN into their sinks. Each narrow sink is now a series stack of sink units (five for the keeper, three for each tracking sink), and the sink switches are 0.3 um wide. EN low now draws 0.20, 0.20 and 0.45 nA at typical, slow_cold and fast_hot, 1.9 to 3.2% of the code-011 current (legs bench, schematic), and XI moves by at most 11 mV when EN falls instead of 57 mV. The legs bench now prints `en_low_pct` under the row `legs_off_current` (at most 10%).

**Long thin-oxide NMOS leak more than short ones.** At ff and 70 C a 0.3 um wide thin-oxide NMOS at VGS = 0 and 1.32 V leaks 0.3 nA at L = 0.13 um and 3.3 nA at L = 0.5 um (reverse short-channel effect), while a thick-oxide one leaks 3 pA. The leg gates on VDDH used 0.5 um thin-oxide devices and are now thick-oxide. Static switches in the signal path stay thin-oxide at minimum length.

**The code-011 current still runs high at fast_hot.** At fast_hot the reference's top device is diode-connected at a VGS of only 13 mV, below one UT, so it does not saturate and the sinks copy about 1.4 nA per unit instead of 1.0. Code 011 draws 14.2 nA there against 10.5 nA at typical (legs bench). This was left as it is, because the extra current raises the negative resistance at the corner where it is smallest.

**NG stuck below NBIAS after a short reset at slow_cold.** NBIAS charges about 2 pF of sink gates from 2 nA and had reached only 0.12 of its 0.19 V when a 100 us reset ended at slow_cold. SETTLE then released NG at that level, and NG's pseudo-resistor (an NMOS at VGS = 0, about a TOhm at 0 C) let it recover with a time constant of about 0.1 s, while SN sat under one UT and the sinks starved. XI's DC level was still moving by 0.15 mV/ms 40 ms after power-up (amp_startup bench). NG's pseudo-resistor is now a tracking one like the feedback's, a device at the VGS of a diode fed 0.33 nA, about 0.1 GOhm at every corner, and XI settles within 0.3 to 0.9 ms of power-up at the three corners.

**The working amplitude is set by rectification.** The runs of `make working-amplitude` (2026-12-23, amp_core extracted) agree with the reading of the first circuit. From 500 nA of motional current at slow_cold, XI's mean sat 222 mV above its DC point, XO swung below VSS and the VDDA current had fallen from 11 to 3.2 nA. The PMOS gain devices conduct more on XI's low half cycle, and the feedback pseudo-resistor lets XI's mean rise until the average current balances, so the amplifier's drive falls with amplitude long before the sinks limit it. The crystal settles at 276, 401 and 479 nA (143, 207 and 243 mV on XI) at slow_cold, typical and fast_hot, at 1.2 to 3.5 nW of drive.

**The clock moved with EN.** With the amplifier on, the crystal saw a reactance about 30 kOhm larger in magnitude than with it off, so the clock ran 10.4, 11.3 and 17.0 ppm faster with EN high (typical, slow_cold, fast_hot, pulling bench, commit 98cad13, amp_core extracted). In duty-cycled mode that offset is weighted by the ON share, so it moves with temperature, crystal and code. Splitting the amplifier's admittance matrix into its parts showed that the pins' own capacitances hardly move with EN (under 0.6 ppm together). The offset comes from the transconductance alone, in two halves of about equal size at typical:

- Its real part acts across the crystal's 1.5 pF shunt and raises the reactance's magnitude by roughly gm² C0 C1 C2 / (w³ S³), with S = C1 C2 + C0 (C1 + C2). That is 5.2 to 7.5 ppm over the corners and cannot be designed out at a given gm.
- A quadrature part, a transcapacitance of 300 to 535 fF from XI to XO, which raised the frequency further while EN was high. SN's swing on its 10 pF bypass degenerates the NMOS gain devices (a lead of gm_n / (w C_SN)), and the high-pass that NG's pseudo-resistor forms with the 2 pF coupling capacitor leads the NMOS drive further, 25 mrad at typical and 59 mrad at fast_hot with xrg 12 um long (1 and 2 ppm).

We took the second part down first. SN's bypass is now 31 pF, xrg is 100 um long (about 0.65 GOhm at typical from the measured lead, a 1.6 ms time constant on NG), and NG's SETTLE switch is thick oxide, because the thin one leaked into NG at fast_hot. That left 6.9, 8.1 and 10.4 ppm (schematic). The rest is cancelled by a capacitance on XO that each leg's enable switches in with the leg: a thick-oxide NMOS per leg, 6 um long and 4.5, 9 and 18 um wide for legs 0, 1 and 2, with its source and drain on XO and its gate on the leg's enable. With the leg on, its channel is inverted and adds about 120 fF per leg unit to XO. With it off only overlap and junction capacitance remain, which XO carries in both states. A capacitance cannot follow gm², so the residue spreads over the corners by about 3 ppm, and the sizes centre it at code 011.

Three forms were tried before this one:

| Try | Result, typical / slow_cold / fast_hot | Why it was dropped |
|---|---|---|
| SN bypass 20 pF, xrg 12 um long, no compensation | 8.4 / 9.7 / 13.3 ppm | the transconductance's real part is left |
| Thin-oxide MOS capacitors, gates on the leg enables | -1.4 / 0.3 / 0.1 ppm | gate current from VDDH into XO cut gm by a quarter at fast_hot (rneg -107 kOhm) |
| A switched MIM on XO | best ±2.1 ppm by calculation | the MIM is 10% smaller at fast_hot, where the offset is largest |

The pulling bench runs the whole macro's AC at 32.768 kHz with the crystal's shunt and pin capacitances and no motional branch, with each state's operating point after 20 ms of transient settling (a run with 80 ms gave the same figures). The frequency offset is -X w Cm / 2 with Cm = 3.5 fF, so one ppm is 2.78 kOhm of reactance. The figures below come from `signoff sim signoff/buntick.toml pulling --corner CORNER` at commit 69a5004 (amp_core extracted, other blocks schematic). Only the code-011 offset has a row (en_pulling, at most 2 ppm in magnitude). The compensation follows the leg code linearly while the inherent part grows with gm², so code 111 is left several ppm fast.

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| EN offset, code 011 (row) | -1.46 ppm | -0.23 ppm | +1.24 ppm |
| EN offset, code 001 | -1.71 ppm | -1.42 ppm | -1.22 ppm |
| EN offset, code 111 | +10.1 ppm | +14.2 ppm | +20.2 ppm |
| Loss with EN low (off_rneg) | 2.15 kOhm | 2.63 kOhm | 4.62 kOhm |
| Pushing by VDDA, code 011 | +10.2 ppm/V | +13.1 ppm/V | +9.0 ppm/V |
| Pushing by VDDH, code 011 | -3.0 ppm/V | -3.1 ppm/V | -3.2 ppm/V |
| Negative resistance, code 011 (rneg deck in the model bench) | -142.4 kOhm | -151.7 kOhm | -158.0 kOhm |

The bench takes 16 CPU-seconds at typical. Its planted fault (pulling_compensation_phase) takes the compensation capacitors' gates from the NAND outputs instead of the leg enables, so they are inverted while the legs are off, and reads +11.9, +12.8 and +14.9 ppm (a patched copy through `make layout` and the same bench). The EN-low loss fell from 4.6, 4.4 and 14.1 kOhm, mostly because the thick-oxide NG switch no longer leaks at fast_hot. The pushing figures are not gated: the specification gives no limit, and a board's supplies hold still on the time scale of the ON and OFF intervals. The larger SN bypass and the longer xrg took amp_core from 40,100 to 92,900 um² (the 31 pF array is 4 by 7 units). The offset is a small-signal figure. At the thresholds' amplitude the transconductance, and with it the inherent part, is smaller, so the crystal periods of a whole-circuit run come out 1.4 to 1.7 ppm lower than the AC figures.

| Crystal period, whole circuit near 45 mV on XI | typical | slow_cold | fast_hot |
|---|---|---|---|
| EN high, 65 periods from 2.5 ms | 30.511596 us | 30.511572 us | 30.511540 us |
| EN low, 80 periods from 6.5 ms (2 ms after EN fell) | 30.511509 us | 30.511520 us | 30.511527 us |
| Offset, EN high against EN low | -2.83 ppm | -1.71 ppm | -0.43 ppm |
| Drift of the EN-low period, second half against first | -0.08 ppm | -0.02 ppm | +0.01 ppm |
| XI peak, EN high and EN low | 44.4, 45.9 mV | 44.2, 45.1 mV | 44.6, 45.9 mV |
| Mean time step, EN high and EN low | 48.73, 48.65 ns | 50.58, 50.57 ns | 48.09, 48.10 ns |

These come from `signoff sim runs/outside.toml reenable_periods --corner CORNER --out build/signoff/rp-CORNER` at commit c0fd0e0 (2026-12-24, amp_core extracted, other blocks schematic, about 19 CPU-minutes a corner; the fast_hot run also wrote its raw file for the waveforms). The deck is the reenable deck cut to 9 ms with EN falling at 4.5 ms and not rising again. Each period is the span between the first and last rising zero crossing of the motional current in its window over the number of periods, with each crossing interpolated between its two time points. Gear's own frequency error at these steps is tens of ppm and moves with the step, and the two windows' mean steps agree within 0.2%, which leaves about 0.1 ppm. The EN-low period has settled 2 ms after the edge (under 0.1 ppm between its two halves). The fast_hot run's waveforms show XO's mean stepping by -11.0 mV and XI's by -2.5 mV over the period after EN falls, much as before the compensation (-13.2 and -2.7 mV in the reenable run), so the channel charge that the compensation capacitors return to XO adds little. The residue at typical exceeds 2 ppm in the time domain while the AC row reads -1.46 ppm. Centring the sizes for this amplitude instead would take fast_hot's AC figure to about +2 ppm, so the sizes stay centred on the row.

## Benches

**Integration adds loss to the crystal.** An earlier note said that benches with the crystal run with trapezoidal integration because Gear damps the crystal. The oscillator bench runs Gear, because trapezoidal integration rings on the buffer's high-impedance nodes and stops with "timestep too small". The crystal_loss deck (`make crystal-loss`, bare crystal from 80 nA, decay between the first and the last millisecond of 10 ms) measures what the integration adds to the 30 kOhm ESR: 6.0 kOhm for Gear at a 0.1 us step, 0.72 kOhm at 0.05 us, 0.14 kOhm at 0.03 us and 0.02 kOhm at 0.02 us, and nothing measurable for trapezoidal at 0.1 us (runs of 2026-12-23). The loss falls with about the cube of the step. The oscillator bench keeps Gear at 0.1 us to stay within CI's time, so its growth figure is pessimistic by a fifth of the ESR. Runs that look for the working amplitude use 0.05 us.

**rshunt damps the crystal.** `.option rshunt=1e13` got the operating point to converge at slow_cold, but it also puts 0.1 pS on the crystal's inner nodes, which swing about 100 V across Cm. That burned five times the ESR's power and the whole circuit decayed by 9% in 6 ms at every corner. rshunt is not used. `gmin=1e-14` gets the same operating points, and the benches were checked for the "Transient op" fallback, which otherwise returns a point that is not a DC solution (XI at 110 mV, XO at 0.5 V at slow_cold).

**NBIAS kicked by the buffer and the leg switches.** The reference diode is a 17 MOhm node, and the gates of the buffer's second stage and of every sink hang on it. A MIM now decouples NBIAS inside amp_core. At 2 pF it held NBIAS low for 180 us after power-up at slow_cold, past the 100 us SETTLE pulse, and the buffer_startup bench saw no clean edge. It is 0.5 pF, which charges in 45 us.

**Amplifier output pushed to VDDA on a sudden start.** A crystal started at 40 mV makes the PMOS current rectify, and until XI's mean has moved to its value under oscillation XO sits near 0.5 V. On the first circuit that took about 3 ms, so the oscillator bench measured growth only from 4 ms on. With the present amp_core (extracted) XI's mean is within 1 mV of its value under oscillation 0.9 ms after the reset's release, the VDDA current within 2% after 1.3 ms and the buffer's gp within 0.5 mV after 0.5 ms (hand run of the oscillator deck at typical for 5 ms, reltol 1e-3, 2026-12-23), so the bench now takes every figure from 1 ms on.

**CI time.** The sign-off runs of the clean-clone CI run at commit b578b62 took about 184 CPU-minutes, most of it in three benches: clock_duty (33 runs of 2 minutes), oscillator (3 runs of 20 to 27 minutes) and trip (90 runs of 25 seconds). Nearly all of a whole-circuit run goes into loading the devices (100 of 112 seconds per simulated millisecond at typical), and the steps crowd at the clock edges, about 300 points per edge. The benches were made leaner without dropping a row, corner or sample:

| Bench | Change | CPU per run at typical, before and after |
|---|---|---|
| oscillator | 3.84 ms instead of 10 ms, every figure over whole periods from 1 ms, reltol 1e-3 (a third fewer steps; the crystal's step stays 0.1 us with Gear). Frequency and power over 90 periods instead of 160 periods and 5 ms, growth over 80 periods instead of 164, duty over 50 periods as before | 1130 s, 385 s |
| clock_duty | NBIAS from a copy of amp_core's reference diode instead of a whole idle amp_core, mean step at 0.1 ms instead of 0.4 ms | 122 s, 33 s |
| trip | reltol 5e-4 | 25 s, 15 s |
| startup, duty_cycled, model | a fit deck run once per sign-off run and shared (Model, below) | saves about 110 s at typical |
| flow | placement density 0.5 instead of 0.65: the detailed router clears 387 violations in 390 CPU-seconds at 0.65 and routes in 150 at 0.5, with the same slack | 443 s, 192 s of user time in the flow's steps |

The clean-clone CI run of commit e658f6b (2026-12-24, 8 cores, 27 minutes of wall time) used 116.9 CPU-minutes in all (user 112.6, system 4.3), builds, tests, faults and the README's main job included. Each bench's share, from its run folders (start of the run's command to its last file; the runs do not share a core, so this is CPU time within a few percent):

| Part | Runs | Minutes |
|---|---|---|
| trip | 90 | 22.7 |
| oscillator, sign-off | 3 | 20.1 |
| clock_duty | 33 | 18.1 |
| startup (its time includes waits for a fit that duty_cycled runs) | 3 | 10.3 |
| fault comparator_lo_well_on_tail (trip_enable) | 3 | 8.7 |
| trip_enable | 3 | 7.6 |
| fault comparator_hi_lower_ratio (duty_cycled) | 1 | 6.6 |
| oscillator, the README's main job | 1 | 6.4 |
| duty_cycled | 1 | 6.2 |
| flow | 1 | 2.9 |
| fault on_length_eighth (logic) | 1 | 1.7 |
| logic | 1 | 1.5 |
| buffer_startup | 3 | 1.5 |
| fault shifter_pulldown_gate (buffer_startup) | 3 | 1.2 |
| amp_startup, model, stability, rneg, coupling, legs (both configurations) | 21 | 1.0 |
| builds, measure tests, amp_core's checks and the rest | | about 0.4 |

A second clean-clone run, of commit d02bf6f (2026-12-24, the same circuits and benches, only a bench comment and documents changed), used 132.2 CPU-minutes (user 127.4, system 4.8) in 30 minutes: trip 24.4, oscillator 24.4 plus 6.9 for the main job, clock_duty 22.8, startup 11.4, trip_enable 9.3, its fault 7.7, duty_cycled 7.3, its fault 6.3, flow 3.6, the rest under 2 each. Every bench took 7 to 26% longer, with no other run of this project on the machine, so the machine's own speed moves CI's CPU time by more than the 3 minutes that the first run left under 120. A third run, of commit 5cb4b75 (a simpler claim release and hash in the shared fits and a dead branch gone from the oscillator deck, with the same figures), used 105.5 CPU-minutes in 25 minutes. CI's CPU time is therefore not yet safely under the 120 minutes that a machine with two cores allows, and room has to be made before further benches come. The trip bench's 90 runs are the largest share. Two ways to cut its time were tried and dropped: replacing the idle amp_core by a copy of its reference diode halved the run time but moved the trip points by 3 to 5 mV (XI's mean sat 5.8 mV lower without the amplifier), and steps of up to 1 us instead of 0.5 us (with a 10 GOhm IBIAS source) saved nothing and stopped a fast_hot sample. Steps of up to 10 us in trip_enable's quiet millisecond before the ramps saved nothing either, and reltol 3e-4 in clock_duty saved a quarter with the same duty to 0.01% but stopped at least 8 of the first 80 runs (mismatch samples at every corner, a run outside CI). reltol 2e-3 in the oscillator bench saved only 5%, with the same figures, and was not taken.

The clean-clone CI run of commit afc041a (2026-12-24, 27 minutes on 8 cores, with the pulling, clock_watch and clock_duty_working benches, the working-amplitude mismatch row, the two new faults, the startup bench stopped at the first edge and the oscillator bench over 60 periods) used 123.7 CPU-minutes (user 120.2, system 3.5). The savings (startup about 7 minutes, clock_duty's shorter settle about 12, the oscillator's 60 periods about 4) did not cover what came in (clock_duty_working 12, the working-amplitude mismatch samples 9, the clock_watch bench and its fault, the pulling bench and its fault, a longer duty_cycled run). CI is therefore over its budget again, and room has to be found before the next bench. The same run failed buntick: the pulling bench at slow_cold stopped in its operating point with "timestep too small", which it did not do on the compensated core before the clock buffer's revision was merged, so en_pulling and its planted fault could not be judged. Both are in `signoff/pending` until that deck runs again. A clean-clone run of commit 3ff7a64, whose circuits and benches are those of afc041a, used 141.0 CPU-minutes (user 137.4, system 3.6) in 31 minutes and ended in SIGNOFF OPEN for buntick on the same two items, so the same work varies by about 14% in CPU time between runs on this machine. A clean-clone run of commit f052137 (2026-12-25, 39 minutes on 8 cores), with the sink row's second substrate tap and trip_enable at reltol 3e-4, used 146.5 CPU-minutes (user 142.7, system 3.8) and ended the same way; trip_enable took 11.7 minutes from its run folders and its fault comparator_lo_well_on_tail 21.3, against 7.6 and 8.7 in the run of commit e658f6b. A run of commit 8490518 (only the latch-up test's script and documents changed) used 151.8 (user 148.0, system 3.8) and ended the same way.

The trip_enable bench runs at reltol 3e-4. At 5e-4 a run took 129 s against 165 s (mean of the three corners, run three at a time), but on the layout with the sink row's second tap its fast_hot run with CMP_EN held high stopped with "timestep too small" on the lower comparator's X1 in copy hi, and with tmax at 1 us instead of 2 us on that copy's NBIAS. At 3e-4 all three corners run, with the same shifts as before to the quarter millivolt (`signoff sim signoff/buntick.toml trip_enable --corner typical,slow_cold,fast_hot -j 3`, 2026-12-25, 11.1 CPU-minutes for the three beside another such run), and the planted fault comparator_lo_well_on_tail still misses the row at every corner (-3 to -4 mV).

reltol 1e-3 did not serve the clock_duty bench. With abstol, chgtol and vntol varied in turn, some corner always stopped with "timestep too small" on NBIAS or on a sink node of the idle amp_core, so that bench keeps 1e-4. trtol 25 cut the points at the edges by a third but not the time, because each point took more Newton iterations. The copy of the reference diode moved the clock_duty figures by -0.14% at typical, -0.09% at slow_cold and -0.43% at fast_hot, where amp_core's own leakage into NBIAS is missing, and widened the 3 sigma spread of 30 mismatch samples from 46.2 to 53.7% to 45.9 to 54.7% (sigma 1.47%, within the sampling error of 30 samples). The same copy in the model's buffer fit halved the smallest amplitude for a full-swing edge (1.6 to 0.8 mV at typical) and with it the start-up time, so the fit keeps the whole amp_core. The trip bench gave the same trip points at reltol 1e-3 as at 1e-4 in eight mismatch samples at typical, two of them 1 mV apart, the ramp's step, but 2 of 90 mismatch samples then stopped with "timestep too small" (on the lower comparator's GX and on NBIAS). At 3e-4 none of 90 stopped. With the present comparators none of the 90 stopped at 5e-4 either, with the same spread, and the trip bench and the trip_enable bench run at 5e-4. The trip_enable bench and the model's fits of the comparators add about 15 CPU-minutes to CI. The oscillator bench at reltol 1e-3 and chgtol 1e-15 then stopped at typical with "timestep too small" at 2.66 ms and no node named, on the first clean-clone run after the comparators' output chain grew by two inverters (CMP_EN is low there, so the chain sits still). The same deck ran through with chgtol 1e-16 (387 s), reltol 3e-4 (390 s) or reltol 5e-4 (345 s), three runs at once, with the same figures to 0.3% in power and 0.002% in frequency; the bench now runs chgtol 1e-16 at reltol 1e-3.

The clock buffer's revised bias let clock_duty take its figures sooner. gp now follows the 15 mV step of XI's mean with a time constant of 0.06 to 0.09 ms, so the run ends at 0.74 ms instead of 2.7 ms. A run took 11.9 s of CPU on average over the three corners, against 32.2 s at typical before (both `signoff sim` on the same machine with other runs beside it, 2026-12-24), which puts its 33 runs near 6 CPU-minutes against 17.7 at the old length. The mismatch rows at 40 mV and at the working amplitude, 62 runs at typical, took 14.3 CPU-minutes together (`signoff sim signoff/buntick.toml clock_duty --corner typical -j 2`), of which the working amplitude's 31 runs took 8.9, because their figures stay at 0.75 ms while gp settles from SETTLE. clock_duty_working took 231, 246 and 235 s (typical, slow_cold, fast_hot). Steps of at most 0.5 or 1 us instead of 0.25 us in clock_duty saved nothing, and the whole-circuit run needs its 1.2 ms of settling (Clock buffer and level shifter), so the clock duty benches now take about 26.6 CPU-minutes against 17.7, and CI grows by about 9 CPU-minutes.

**A start from 200 nA stopped at 0.38 ms.** The first circuit, started at 200 nA of motional current, stopped at typical with "timestep too small" and no node named. A dump of every node over the last 20 us showed the stop on a clock buffer edge, with clk_low halfway through its swing and the level shifter's input inverter switching. The same edge ran through with abstol 0.1 pA, with chgtol 1e-16, or with 20 fF on clk_low, but not with itl4 raised to 100. Later runs of the revised circuit stopped the same way on NBIAS ("trouble with node ibias"), at a level-shifter edge or within 2 ms of an EN edge, and a 1 pF NBIAS decoupling capacitor made the slow_cold case stop earlier. No device or node was found that causes it. The oscillator deck runs with abstol 0.1 pA and chgtol 1e-15 (10% more run time), which ran through every whole-circuit start tried, and the reenable deck, whose EN edges stopped every corner at chgtol 1e-15, runs chgtol 1e-16 at twice the run time.

## Clock buffer and level shifter

**Duty of 28% at typical.** With the sine running when SETTLE fell, the buffer's input stored XI's value at that instant rather than its mean, 25 mV off. In the circuit the amplifier's SETTLE switch shorts XI to XO, so XI carries no swing during SETTLE, and the clock_duty bench now starts the sine when SETTLE falls.

**Duty of 46% at typical.** A large second-stage PMOS loaded the 3 nA first stage, which lagged by 2 to 3 us with unequal edges. The second stage is now a scaled copy of the first with a tenth of the gate area.

**First stage with an AC-coupled NMOS gate.** At fast_hot no NMOS size gave VDS above 3 UT with the amplifier's structure, and 44 fA of gate leakage on a node biased through 1.9 TOhm moved its bias by 84 mV at typical. The first stage is a PMOS gain device over an NMOS sink whose gate is on NBIAS.

**Level shifter stuck at slow_cold, drawing 321 nW.** A keeper on the output node was stronger than the pull-down driven from 0.5 V. The keeper moved to the mirror's diode node, where the mirror cuts it off, with its current limited by a PMOS gated from VDDL.

**Level shifter static current of 7 to 8 nA at fast_hot.** Pull-downs of 0.5 by 0.5 um leaked 4 nA each at VGS = 0. They are now 0.3 by 0.13 um, and typical power fell from 3.9 to 2.0 nW.

**Bias of gp resting on leakage.** The off PMOS pair that biased gp moved it by 0.7 mV in 8 ms of the whole-circuit run at typical, so the buffer kept whatever XI was when SETTLE fell. XI's mean then rose with the amplitude and the whole circuit read 38.4% duty at typical and 38.8% at slow_cold, while clock_duty, which measured 1 ms after SETTLE, read 47.5 to 50.9%. gp is now moved by two current sources that st1 steers, described below, and clock_duty steps XI's mean by 15 mV and takes its figures 2.4 ms later.

**Tracking pseudo-resistor from st1 to gp.** Two NMOS halves with their gates on a diode from their shared middle node (the structure of the amplifier's feedback resistor, but symmetric) were tried first. At the tens of picoamperes that a millisecond on 0.27 pF needs, every thin-oxide NMOS sink and diode sat at VGS near zero at fast_hot and carried 0.4 to 0.8 nA, so the sink that takes the diode current back out of the middle node was off by a factor of 6 at typical and 20 at fast_hot. With the sink removed, st1 swings from rail to rail while the middle node can only be charged by those same picoamperes, so it stays near the bottom of the swing, and the duty settled at 80% at typical (hand ngspice run of clock_duty's circuit, schematic).

**Steered current sources.** gp is now pushed up by a PMOS source (xup) while st1 is near VDDL and pulled down by a thick-oxide NMOS source (xdn) while st1 is near VSS, both copies of one current from NBIAS. The thick-oxide NMOS still needs 0.17 V of VGS for 40 to 100 pA at fast_hot. With equal sources the duty settled at 43.4% at typical and 41.0% at fast_hot with 40 mV on XI, because st1 is a clipped sine at that amplitude that stops 17 mV short of VDDL and 10 mV above VSS. xup is twice as long as its reference, which brought typical to 49.9% (hand runs of clock_duty's circuit, schematic). Without a signal both sources are cut off near the trip point, so the buffer does not oscillate on its own. OUT would be a cleaner square wave to steer the sources from, but by a hand estimate of its describing function the gain of all three stages would then let the loop sustain an oscillation with no signal on XI, so the sources stay on st1. That variant was not simulated.

**Duty drifting with amplitude.** The whole circuit at its working amplitude read 52.7, 45.5 and 58.3% (typical, slow_cold, fast_hot), against 50.5, 51.0 and 48.6% at 45 mV. Hand runs of clock_duty's circuit with XI's mean stepped to its value at the working amplitude (schematic, 2026-12-24) gave 57.2% at fast_hot with 243 mV on XI, and at typical with 207 mV the duty was still moving by 1.7% per 0.5 ms after 2.5 ms. The waveforms showed three causes. xdn, a thick-oxide device only 1.7 um long, carried a current that rose with its drain voltage, which is gp, so the pull-down grew with gp's swing. At the working amplitude gp swings to within a few UT of a rail, where a source whose gp side passes its st1 side conducts backwards: xdn pushed gp up while gp was low (seen at typical, where gp fell to 84 mV, and worst at slow_cold, where gp sits at 0.14 V), and xup pulled it down when gp rose to VDDL (fast_hot, where gp sits at 0.41 V and peaked at 0.59 V). And the sources carried 10 to 40 pA, so against a 200 mV sine, where one percent of duty is 12 mV of gp, the duty settled with a time constant of several milliseconds. xup at half the strength of xdn had been set for 50% at 40 mV.

We tried four changes, each in hand runs of the same circuit with XI's mean at its final value from the start:

| | Change | Duty at 20 mV, typical / slow_cold / fast_hot | Duty at the working amplitude |
|---|---|---|---|
| 1 | xup as strong as xdn | | 46.1% at typical and still falling, 53.7% at fast_hot |
| 2 | each source through a switch on st2, which opens while st1 is at the other rail, and xdn 8 um long | 46.3 / 50.7 / 40.8% | 47.9 / 47.9 / 47.7%, but settling in milliseconds |
| 3 | first-stage PMOS of 1.2 by 6 um for more gain | fast_hot 39.5% | 46.0% at fast_hot |
| 4 | sources of about 0.2 nA (xbm and xup 1.2 by 4 um, xbd and xdn thick oxide 2 by 4 um), up switch 2 um wide, xup 4.6 um long | 46.9 / 51.1 / 41.8% | 48.3 / 48.6 / 48.0%, and 49.8 / 49.6 / 50.7% in the whole circuit |

In change 2 the up switch first was a thin-oxide PMOS. At fast_hot gp peaks above VDDL, where that switch's gate on st2 sits, and it leaked enough to let xup conduct backwards (53.5%). A thick-oxide switch blocks it. In change 4 the up switch of 0.3 um limited xup at slow_cold, where it has only the VSG that u reaches below st1 (58.2% at 143 mV), so it is 2 um wide. Thin-oxide NMOS for xbd and xdn (0.5 by 20 um) gave 48.6% at 20 mV but 59.5% at the working amplitude at fast_hot, where that diode sits at only 20 to 30 mV, and a narrower pair (0.15 by 20 um) at half the current read 66%. The figures of change 4 come from the datasheet's duty-against-amplitude run (run datasheet-duty_amplitude, commit 2c255d6, XI's mean from amp_core at each amplitude) and from clock_duty_working. With the currents of change 4 gp follows a step of XI's mean with a time constant of 0.06 to 0.09 ms at 40 mV and 0.25 ms at 197 mV (clock_duty's bias_tau_ms), where the earlier sources took milliseconds.

Steering from st2 through two current mirrors, so that each source follows the node that sets the CLK edges, gave 49.5% at 20 mV at fast_hot, but st2 rests at a rail, so the sources are never cut off, and without a signal on XI the buffer oscillated and CLK toggled (hand run at fast_hot, XI's sine at zero). It was dropped. The present buffer gives one edge after SETTLE with no signal and then rests (same run).

The duty left at small amplitudes comes from the second stage's threshold. It is a copy of the first stage, so it trips where st1 crosses gp's trip level, VDDL minus the VSG of xp1 at its sink current, while the servo centres st1's swing near VDDL/2. The threshold sits 116 mV above that centre at fast_hot and 113 mV below it at slow_cold, and at 20 mV st1 is a clipped sine whose slope turns that offset into time. At fast_hot the duty is 41.8% at 20 mV and 44.9% at 40 mV (clock_duty's circuit, final cell), against the 45% that the design review asks for from 20 mV on. A stage-two threshold at VDDL/2 needs a current that follows the PMOS's own current at VDDL/2, which spans three decades over the corners, and no such stage was found within the buffer's power. This is listed in `signoff/pending` as clock_duty_small_amplitude. The revised buffer needs 1.8 mV on XI for a full-swing edge at typical instead of 1.6 mV, and the start-up bench's first edge came at 99.3 ms instead of 86.0 ms (`signoff sim signoff/buntick.toml startup --corner typical`, 2026-12-24, the other corners not run again). It draws 0.18 nW more from VDDL at typical (3.74 against 3.56 nW in the oscillator bench).

**No CLK at slow_cold with split supplies.** At ss, 0 C, VDDL 0.50 V and VDDH 1.32 V, buffer_startup saw no CLK rise to 90% of VDDH within 600 us (`signoff sim signoff/buntick.toml buffer_startup --corner slow_cold --at vddh=1.32`, schematic). The waveforms showed lsy falling only to 1.12 V while IN was high. The keeper's limiting device xkl (0.15 by 4 um, VSG = VDDH - VDDL = 0.82 V) carried 350 nA there against 190 nA in the pull-down xnd2 at a gate of 0.50 V. xkl is now 40 um long, 35 nA at that crossing and 6 to 60 nA elsewhere, still a hundred times the 0.2 nA leakage of xnd2 at fast_hot. The same bench now gives 0.120 ms at the crossing and 0.116 ms at typical.

## State machine

**SETTLE low during reset under d_cosim.** The Icarus shim sets the inputs before it watches the outputs, so an `assign` driven only by an input never reported its first value. The outputs are written in `always_comb`, which runs once after every process has started.

**EN unknown from t = 0 with MODE = 1.** A reset that is already low at t = 0 was missed by the `always_ff` processes, which would deadlock a start-up bench because no CLK comes while EN is low. RESET_N is copied through `always_comb` before the reset synchroniser.

**Single catch flag loses every other cycle.** A set-and-clear flag whose clear is held for a whole CLK cycle misses the next comparator edge at the working amplitude. Each comparator has two flags that take turns, one catching while the other is cleared, into one two-flop synchroniser.

**START could last for ever.** With a crystal that never reaches the upper threshold, START kept both comparators on, about 34 nW, so duty-cycled mode cost more than continuous mode. START now gives up after 65,536 cycles (2.0 s), against 17,600 cycles for the slowest growth from the clock's first edge (10 mV) to 60 mV at the specification's least |Rneg| of 75 kOhm, and the new state RETRY holds the amplifier on with the comparators off for 262,144 cycles before START is tried again. The Icarus sequence bench runs a crystal that levels off at 55 mV through two time-outs and then lets it recover.

**GROW and HOLD had no exit.** GROW left only on CMP_HI, and HOLD never left. A crystal whose amplitude settled between the thresholds after a CMP_HI in START (code 001 with a weak crystal, a drift after the measurement, or a comparator that trips early) kept both comparators on for good, about 30 nW, more than the whole macro. A single count under 64 ended duty cycling until MODE or RESET_N toggled. GROW now gives up after 16,384 cycles (0.5 s) and goes to RETRY. HOLD waits as RETRY does, 262,144 cycles with EN high and CMP_EN low, and then goes to START, so a crystal whose counts have become long enough returns to duty cycling. Every state now has an exit.

The GROW bound comes from the slowest growth that the specification allows. Between the thresholds the large-signal gm is only about 0.8 of the small-signal one, so the least |Rneg| of 75 kOhm gives about 60 kOhm there. With tau_G = 2·Lm/(|Rneg| - ESR), Lm = 6.74 kH and an ESR of 30 kOhm, tau_G is 0.45 s and the growth from 40 to 60 mV takes ln(1.5)·tau_G = 0.18 s (5,971 cycles). The bound is 2.7 times that, and a crystal that sees only 41 kOhm still grows through it.

The Icarus sequence testbench has a case for each exit. An amplitude clamped at 50 mV during GROW must time out after exactly 16,384 cycles and measure again after the wait. A short ND must hold, start again after the wait and hold again, and a short NG whose crystal recovers during HOLD must return to duty cycling. The checker around the model allows the new exits and counts a time-out or a wait of any other length as a failure.

**Drift from slow_cold to fast_hot after a measurement.** The sequence testbench also runs the drift of the design review's case F4. Its behavioural crystal is measured with the growth and decay of the model's slow_cold fit, runs 20 periods with them and then switches to those of the fast_hot fit. We take each time constant as 2·Lm/R, where R is the ESR less the fit's large-signal |Rneg| with EN high, or the ESR plus the fit's loss with EN low (gm, isat and gout scaled by keep), averaged over ln(A) from 40 to 60 mV. The fits come from `signoff sim signoff/buntick.toml duty_cycled --corner slow_cold` and `--corner fast_hot` (commit b578b62, 2026-12-23, model fitted to the extracted core and the schematic comparators).

| Fit | tau_G | tau_D | NG | ND |
|---|---|---|---|---|
| slow_cold | 4,229 cycles (0.129 s) | 13,006 cycles (0.397 s) | 1,715 | 5,273 |
| fast_hot | 4,172 cycles (0.127 s) | 10,484 cycles (0.320 s) | 1,691 | 4,251 |

The same conversion between each fit's own thresholds gives NG 1,441 and ND 4,395 at slow_cold and 1,766 and 4,068 at fast_hot, where the duty_cycled runs themselves show about 1,440 and 4,410, and 1,760 and 4,090 (read from their EN edges, which the runs keep on a 10 us grid). In the model the growth hardly moves with temperature, but the decay is 19% faster at fast_hot, because the amplifier with EN low adds about 12 kOhm of loss there against 4 kOhm at slow_cold. A period measured at slow_cold therefore loses 6.4% of its amplitude at fast_hot, which the extra sixteenth of ON does not cover. In the testbench run (`sh tests/logic/run.sh`, commit 30c913f, 2026-12-23, Icarus with the behavioural crystal) the amplitude had crept up to the bench's 90 mV clamp, fell for five periods after the switch, and the end-of-OFF check sent the machine to START at 39.0 mV. It measured ND 4,250 and NG 1,691 and ran on. A scratch copy of the RTL without the end-of-OFF check, which was not kept, let the same case fall to 3.1 mV, below the 10 mV down to which the clock buffer must give edges. The testbench keeps its thresholds at 40 and 60 mV for both fits. The fits' lower threshold rises from 42 to 50 mV towards fast_hot, which would make the end-of-OFF check act earlier.

**Blanking and CHECK_LEAD from the comparators' settling.** The state machine ignored comparator events for 64 cycles (plus two for the synchroniser) after CMP_EN rose, and raised CMP_EN 128 cycles before the end of OFF, numbers chosen before the comparators existed. With the wells on TAIL the thresholds were still 4 to 15 mV low at the end of that blanking (Comparators, below), so no blanking of that length was enough. With the wells on VDDH every threshold is within 1 mV of its steady value 0.4 ms (13 cycles) after the rise at every corner, and within 2 mV from the rise. The blanking is now 32 cycles plus the synchroniser, 2.5 times that settling, and still hides the single pulse that the lower comparator's output stage can give 7 us after the rise. CMP_EN now rises 64 cycles before the end of OFF, which leaves 30 cycles for the blanking to end before the 16-cycle check window starts. The comparators draw about 29 nA from VDDH while enabled, so the shorter lead saves 64 cycles of that in every OFF, about 0.4 nW on average at an OFF of 5,000 cycles. The trip_enable bench measures the shifts at the end of the new blanking (34 cycles, 1.04 ms), and the model's stand-ins use the same blanking.

## Clock-stop detector

The state machine runs on CLK, and EN leaves it through a register, so a clock lost while EN is low (a dip of VDDL, a shock to the crystal) used to leave the amplifier off for good. From the OFF amplitudes of 40 to 60 mV the crystal then decays below the buffer's smallest input (0.4 to 2 mV) in about a second, and only MODE or RESET_N could restart it. `cells/clock_watch.sp` watches CLK on VDDH. TA is recharged to VDDH while CLK is high and TB while it is low, and the other one is drained meanwhile by a sink from NBIAS, twelve of amp_core's 0.5 by 20 um sink units in series, about 90 pA. After a trip the drained side is cleared to VSS and the stack draws from VDDH instead (below). Half a period takes about 13 mV off a 108 fF capacitor, so only a clock that stays at one level lets TA or TB run down to the threshold of a NAND gate, and STALL rises. SETTLE holds STALL low during reset. The trip time has to lie between about ten periods (0.3 ms), so that a start-up's missing edges cannot trip it, and a small part of the crystal's one-second decay.

In the state machine STALL is ORed into EN after the register, as MODE is, so the amplifier comes on without a CLK edge. STALL also sets two flops at once, whose output holds the machine in IDLE until two CLK edges after STALL has fallen, and IDLE goes on to START. A clock that comes back therefore leads to a fresh measurement instead of the rest of a stale OFF count. The Icarus sequence testbench stops its clock in OFF, in ON and in DECAY, and checks that EN is high within the trip time and stays high, that START follows within a few cycles and that the new measurement reaches OFF with the right counts. A pause shorter than the trip time must leave STALL low and OFF going on where it stopped. The checker treats STALL as MODE low, and its own testbench loses the clock once during OFF. In the model decks a stand-in raises STALL 0.64 ms after the last CLK rise (a toggle flop and two inertial delays), with no analog node on CLK.

The clock_watch bench drives CLK from a kit cell on VDDH, since the level shifter regenerates the buffer's slow edges anyway. The clock starts with the narrow and missing pulses of a start-up 20 us after SETTLE falls, runs 50 periods, stops low for 55 periods, runs 20, stops high for 55 and runs 15 more. Each stop outlasts the row's 1.5 ms, so a detector that never trips reads the whole stop. STALL drives the state machine's input cell. The figures below come from `signoff sim signoff/buntick.toml clock_watch --corner typical,slow_cold,fast_hot`, with `--at vddh=1.08` and `--at vddh=1.32` for the supply ends (commit 3871a02, 2026-12-24, schematic). slow_cold runs at 1.08 V and fast_hot at 1.32 V, so those rows are the corners themselves.

| Corner and VDDH | Trip | Release | False pulses | Power |
|---|---|---|---|---|
| typical, 1.20 V | 0.643 ms | 22 ns | 0 | 0.243 nW |
| typical, 1.08 V | 0.573 ms | 32 ns | 0 | 0.206 nW |
| typical, 1.32 V | 0.716 ms | 17 ns | 0 | 0.282 nW |
| slow_cold, 1.08 V | 0.607 ms | 58 ns | 0 | 0.206 nW |
| slow_cold, 1.32 V | stopped in the operating point | | | |
| fast_hot, 1.32 V | 0.576 ms | 12 ns | 0 | 0.367 nW |
| fast_hot, 1.08 V | 0.461 ms | 20 ns | 0 | 0.269 nW |

The trip is the longer of the two stops, from the last CLK rise, and the release the longest from the clock's first edge to STALL's fall, after power-up or after a stop. slow_cold at 1.32 V stopped with "timestep too small" before this change as well. A corner takes 21 to 25 CPU-seconds (hand runs of the generated deck at typical), against 80 with the earlier 13 ms run. The power row holds at typical only, and fast_hot reads 0.367 nW, as before this change. The waveforms at typical show TA running down linearly from 1.2 to 0.6 V in 0.6 ms, snapping to VSS at the trip while the stack's drain goes to VDDH, and both capacitors back at VDDH within one edge after the clock returns. STALL is also high between SETTLE's fall and the clock's first edge, since TA starts at VSS, and the false-pulse count starts at that edge.

The planted fault `clock_watch_precharge_phase` gates TA's precharge device from CLK instead of clkb, so TA is recharged in the same half period as it is drained and never runs down while CLK stays low. Hand runs of the generated deck of commit 3871a02 with the patch read a trip of 1.709 ms at every corner, the whole stop, against at most 1.5 ms. An earlier form of the fault, on TB's precharge device, stopped the slow_cold run with "timestep too small" on NBIAS at the trip, so it would have failed the row without a figure.

**"timestep too small" with the sink stack.** The first detector's stack drained TA or TB to VSS after a trip and then sat at zero current, its drain on the drained capacitor and its gates on NBIAS. Every bench with a still CLK then stopped with "timestep too small" on IBIAS or NBIAS (rneg and stability at typical, amp_startup at typical and fast_hot), and the clock_watch bench stopped at some corners. The last node voltages of the failed rneg runs were NaN throughout the detector. With the stack replaced by an ideal 90 pA source, or with its gates behind an ideal 10 MOhm resistor, the rneg deck ran in 3 CPU-seconds, but a MOS pseudo-resistor, a 10 MOhm rhigh resistor, a narrower 4-unit stack and an always-off keeper on SINK each still stopped one of rneg at typical or slow_cold or clock_watch at typical. The detector now clears SINK to VSS through a long NMOS once G3 rises and feeds the stack from VDDH through a PMOS instead, with the switch between SINK and the stack opened at the same time. The stack then carries its current in saturation in every state. The switch and the feed take G4, the end of the chain, so that the clear acts first. Taken from G2, they let go of TA as soon as G1 moved, and at fast_hot TA stopped at the NAND's threshold without a trip. The clear also gives the trip hysteresis. With G4 from a minimum inverter the switch still opened before a 20 um clear won at fast_hot and 1.08 V, and TB stopped at the NAND's threshold without a trip. A 1 um clear then drained the freshly charged capacitor at the first edge after a stop before the chain could let go, so STALL stayed high with CLK running, and a 5 um clear served the clock_watch runs but stopped the stability bench at slow_cold with "timestep too small" on IBIAS (hand runs of the generated decks). The clear is therefore 20 um long again and the last inverter's pull-down 5 um, so G4 opens the switch only once G3 is well up. A feed from an NMOS follower on G3, which would hold the stack's drain near its running level, stopped two of four crossing runs at once and was not kept. These stops come and go with small changes anywhere in the detector, so a later change to it has to be run through rneg, stability and clock_watch at every corner again.

**The whole circuit with the detector.** A sign-off run of commit 08db148 (`signoff run signoff/buntick.toml -j 2`, 2026-12-24, amp_core extracted, every other block schematic) was stopped after 44 minutes, during the clock_duty samples, so clock_duty, coupling, trip_enable, clock_watch and the faults did not run in it. The oscillator bench ran at every corner. Its power reads 19.88, 15.65 and 49.32 nW at typical, slow_cold and fast_hot, of which VDDH is 10.14, 7.28 and 31.65 nW against 9.79, 7.01 and 31.12 nW without the detector. Frequency (32773.6, 32776.7 and 32775.6 Hz), growth (1.86, 1.99 and 1.88%) and duty (50.3, 51.0 and 48.1%) hardly moved. buffer_startup (0.116, 0.120 and 0.116 ms), legs, startup (86.0 ms at typical) and duty_cycled (29.79%) gave their earlier figures, and the logic bench reported no failures. rneg at typical and amp_startup at typical and fast_hot stopped with "timestep too small" on IBIAS. amp_startup now runs with a 2 us maximum step, abstol 0.1 pA and chgtol 1e-16, and settles in 0.31, 0.46 and 0.32 ms (hand runs of the generated decks, slow_cold 0.39 ms before, since the detector's gates add to what IBIAS charges). rneg at typical still stops in its 20 ms transient operating point with those tolerances, with a 0.2 us step there and with Gear (hand runs of the generated deck), so its row is in `signoff/pending` with the slow_cold and fast_hot figures (-156.3 and -143.1 kOhm). The stability bench, whose operating point comes from the same kind of transient, stopped the same way at typical (margins 78.5 and 91.2 deg at slow_cold, 77.9 and 112.4 deg at fast_hot), and no fix was tried for it. The state machine's flow met timing with 0.247 ns (slow) and 0.106 ns (fast) of hold slack and no routing violations, with STALL's paths false as RESET_N's and MODE's are. With the stall hold (commit 3871a02, schematic detector, amp_core extracted, `signoff sim signoff/buntick.toml rneg` and `stability` at every corner, 2026-12-24), rneg reads -145.38, -156.32 and -143.48 kOhm at typical, slow_cold and fast_hot in about 10 CPU-seconds for all three, and the stability margins are 78.1, 78.5 and 77.9 deg for the amplifier and 94.4, 91.2 and 112.3 deg for the buffer (13 CPU-seconds for all three), so the negative_resistance row is no longer pending. amp_startup with its earlier settings (20 us steps, default tolerances) still stopped at typical and fast_hot with the stall hold of commit a2f7020, so it keeps the tighter ones. With them and commit 3871a02 it settles in 0.461 ms at slow_cold, but stops with "timestep too small" on IBIAS at typical at 0.88 ms and at fast_hot at 69 us. In that bench the clock buffer gives one edge during start-up and CLK then stays still, so the detector trips about 0.6 ms later, which is where the typical run stops. Four changes were tried in hand runs of the generated decks. G4 from a minimum inverter and a detector without the feed stopped at the same time. 50 fF on the stack's drain ran typical (0.314 ms) and stopped fast_hot at 0.15 ms. 50 fF with a 20 um long feed ran both (0.314 and 0.322 ms), but then rneg at typical and the clock_watch bench at typical and slow_cold stopped (commit ba986d0, reverted). The amplifier_bias_startup row is therefore in `signoff/pending` with the slow_cold figure. With commit 3871a02 the oscillator bench at typical (`signoff sim signoff/buntick.toml oscillator --corner typical`, 411 CPU-seconds) reads 19.88 nW, of which VDDH is 10.14 nW, 32773.7 Hz, 1.86% growth and 50.3% duty, the figures of the first cut, and the trip_enable bench gives its earlier shifts at every corner. The oscillator at slow_cold and fast_hot, clock_duty and reenable were not run again with the stall hold.

**The detector stays out of the macro for now.** A locked row that the macro met before cannot be left stopped by a new block, and the stops above move with every change to the detector. `cells/buntick.sp` therefore does not hold the detector yet. The cell, its bench with its four rows and its planted fault run in CI on their own, and the state machine, its Icarus cases, the d_cosim wrapper and the model's stand-in all carry STALL. The transistor benches hold the state machine's STALL input low, and the lost-clock model run (`make lost-clock`, Whole circuit) shows the loop with the stand-in. The open item is `clock_watch_in_macro` in `signoff/pending`. A sink that ngspice can carry at zero current in every deck is the next step. The two forms that ran everywhere had an ideal element in them (the 90 pA source, or a 10 MOhm resistor in front of the stack's gates), so the next try is a bias of the detector's own, decoupled from IBIAS, for example a copy of the reference current into a diode with its own capacitor.

## Comparators

**Hysteresis made ngspice stop.** Six forms of hysteresis were tried after the current-starved stage: a feedback capacitor on its output, a switched 2 nA pull-up, capacitors from the first or second inverter back to either input, a slowed copy of the first inverter and a transistor latch. Each made some mismatch samples stop with "timestep too small", from 0.4% to 90% of runs, where a fast edge couples into a nanoamp node. Without hysteresis none of about 350 runs stopped, and OUT still gives one clean pulse per cycle in simulation. The comparators therefore have no hysteresis yet, which leaves noise chatter near threshold to the state machine's catch flags. This is listed in `signoff/pending`.

**Thresholds low for milliseconds after CMP_EN rose.** With CMP_EN low the tail mirror is off and TAIL droops towards the inputs' bias VB. The input units had their n-well on TAIL, so at each CMP_EN rise the well stepped up with TAIL (0.35 to 0.69 V at typical, 0.46 to 0.88 V at slow_cold, 0.21 to 0.46 V at fast_hot), and each unit's gate-to-well capacitance of about 26 fF carried the step into its input. XG holds 9 or 13 units and RG 4, both behind 2 pF, so XG rose 19 mV (lower) and 34 mV (upper) above RG at typical, and the difference decayed with the 1.7 to 4.6 ms coupling time constant. The design review's trip runs with CMP_EN low at the operating point read thresholds 2 to 10 mV low for a ramp started at the end of the 66-cycle blanking, and both comparators fired with no signal at typical and slow_cold. The wells are now on VDDH, which does not move when the tail switches. The body effect lifts TAIL to 0.86 V at typical and 0.94 V at slow_cold (0.14 V below VDDH, still enough for the tail mirror), and lowers the thresholds by up to 4 mV at fast_hot.

The kick seen on XG - RG after the rise, referred to XI through the coupling ratio of 0.9, before and after the change (hand runs of the trip bench's circuit with no sine, CMP_EN low at the operating point, schematic comparators, amp_core extracted, commit b578b62 with and without the change, 2026-12-23):

| Shift of the threshold, mV, at | 0.5 ms | 1 ms | 2 ms | 3.5 ms | within 2 mV from | within 1 mV from |
|---|---|---|---|---|---|---|
| lower, typical, wells on TAIL | -14.8 | -11.1 | -7.0 | -4.1 | 5.7 ms | about 8 ms |
| upper, typical, wells on TAIL | -25.9 | -18.4 | -10.9 | -6.0 | about 7 ms | about 9 ms |
| lower, slow_cold, wells on TAIL | -17.9 | -14.1 | -9.4 | -6.0 | about 8 ms | about 11 ms |
| upper, slow_cold, wells on TAIL | -32.1 | -24.1 | -14.9 | -8.9 | about 9 ms | about 12 ms |
| lower, fast_hot, wells on TAIL | -10.3 | -7.2 | -3.9 | -1.7 | 3.2 ms | 4.5 ms |
| upper, fast_hot, wells on TAIL | -17.8 | -11.8 | -6.0 | -2.5 | 3.9 ms | 5.2 ms |
| lower, every corner, wells on VDDH | -0.4 to -0.6 | -0.3 to -0.5 | -0.1 to -0.4 | -0.1 to -0.3 | the rise | the rise |
| upper, typical and fast_hot, wells on VDDH | -0.6 to -0.8 | -0.4 to -0.7 | -0.2 to -0.5 | -0.1 to -0.3 | the rise | the rise |
| upper, slow_cold, wells on VDDH | -1.0 | -0.9 | -0.7 | -0.5 | the rise | 0.4 ms |

"The rise" means from the first figure, 20 us after CMP_EN rises, once the tail has turned on. Times marked "about" are extrapolated from the decay between 4 and 6 ms. These are offsets, not ramps. The trip_enable bench ramps the sine by 0.25 mV a cycle so that each threshold is reached 10 to 16 cycles after the blanking. With the wells on VDDH and the 34-cycle blanking, the clean-clone CI run of commit e658f6b (schematic comparators, amp_core extracted, 2026-12-24) reads shifts of -0.5 and -0.75 mV at typical, -0.5 and -1.0 mV at slow_cold and -0.25 and -0.5 mV at fast_hot (lower and upper), with no false pulse. With the lower comparator's wells put back on TAIL (the planted fault `comparator_lo_well_on_tail`, same run) it fires in the first cycle after the blanking at every corner, which gives -3.0, -3.75 and -3.75 mV and 4, 7 and 7 false pulses. The steady thresholds there are 44.9 and 65.4 mV at typical, 41.2 and 59.9 mV at slow_cold and 46.7 and 69.9 mV at fast_hot, on the bench's 0.25 mV steps. An earlier run with the 66-cycle blanking read -0.5/-0.5, -0.25/-0.75 and -0.25/-0.25 mV. The lower comparator still gives one pulse about 7 us after CMP_EN rises at typical and slow_cold, from the start-up of its second stage rather than its inputs, and the blanking hides it. The trip bench reads 45.25 and 66.25 mV at typical, 41.25 and 60.25 mV at slow_cold and 46.25 and 70.25 mV at fast_hot, against 46.25 and 67.25, 42.25 and 59.25, and 50.25 and 74.25 mV with the wells on TAIL (`signoff sim signoff/buntick.toml trip --corner X --samples 0`). Thirty mismatch samples of the trip bench at typical give a difference of 11.7 to 28.5 mV as mean and 3 sigma (`signoff sim signoff/buntick.toml trip --corner typical -j 3`, 2026-12-23). The gate-to-well capacitance now loads XG instead of following it, so the coupling bench reads 3.12 and 3.23 ms at typical, 4.67 and 4.83 ms at slow_cold and 1.76 and 1.83 ms at fast_hot (lower and upper). VDDH current of both comparators at typical is 2.34 nA with CMP_EN low and 29.1 nA with it high, against 2.35 and 29.2 nA before (hand runs above).

**Thin-oxide input pair leaked into the GOhm inputs.** The thin-oxide gates leak 0.3 to 3 pA each, which pulled the two inputs several millivolts apart and was still settling after milliseconds. The input units are thick-oxide `sg13_hv_pmos`. Their larger slope factor (about 1.55) moved the ratios to 9:4 and 13:4 for 40 and 60 mV.

**Input ripple into NBIAS and rectifying SETTLE switches.** The XI-side pseudo-resistor passed about 1 nA of 32 kHz ripple into NBIAS at fast_hot, and thin-oxide SETTLE switches rectified the input's mean by 14 mV there, where NBIAS is only 46 mV. The pseudo-resistors then met at their own node VB, fed from NBIAS through a third pseudo-resistor and held by 1 pF (VB now has a bias of its own, below), and the SETTLE switches are thick-oxide devices.

**Input coupling set by leakage.** The input pseudo-resistors were PMOS pairs at VGS = 0, so their resistance came from subthreshold leakage. An AC run from XI to XG at the operating point (hand run of the circuit now in the coupling bench, schematic) gave a coupling time constant of 10.9 ms at typical and 0.39 ms at fast_hot. At slow_cold there was no DC solution, and after a 20 ms transient operating point XG still sat 175 mV above RG, with about 7 s read from the AC run. XI's mean moves with the amplitude (3 to 20 mV between 32 mV and the upper threshold in the amplitude-step run below), so the inputs must follow it within milliseconds. The architecture asks for 1 to 10 ms. VB is now a stack of 12 pseudo-resistor units fed with a copy of IBIAS (IV, 0.31 to 0.80 nA over the corners), and each pseudo-resistor is two such units at the same VSG, so its resistance is 2·UT/(IV/12), near 1.5 GOhm. The coupling bench reads 3.04 ms (lower) and 3.05 ms (upper) at typical, 4.55 and 4.57 ms at slow_cold, and 1.71 and 1.72 ms at fast_hot (`signoff sim signoff/buntick.toml coupling --schematic`, schematic of every cell). A 5 mV step of XI's mean at typical decayed on XG - RG with 2.8 ms (hand run). The bias for VB is never switched, so XG keeps following XI's mean while CMP_EN is low. It costs two branches of IV from VDDH in each comparator, about 1.2 nW each at typical.

**Pseudo-resistor gates on VSS rectified the swing.** With the gates of the XI-side pair tied to VSS, the conduction follows the middle node's voltage, and a 60 mV sine on XI pulled XG 20 mV below RG (hand run, fixed-amplitude sine for 40 ms through the trip bench's source, typical). The gates are now coupled to the pair's middle node (MX) by 0.5 pF, so gate and well move together. That alone left 16 mV, because at 32 kHz MX is held by its own capacitance rather than by the GOhm units, so the unit on XG saw the whole swing and rectified it like a diode. A capacitive divider (0.17 pF to XG, 0.15 pF to VB, the difference balancing the 5 fF estimated well load) now holds MX halfway. After 40 ms at 60 mV XG sits 2.3 mV below RG at typical, 1.3 mV at slow_cold and 3.3 mV at fast_hot.

**Gate current lifted the floating gate node.** With only a SETTLE switch from GX to VSS, the operating point at fast_hot put GX 27 mV below MX instead of at VSS, because the units' gate current outweighs the switch's leakage, and a transient at typical showed GX rising by about 1.5 mV/ms after SETTLE. Six minimum NMOS from NBIAS in series now hold GX within 2 mV of VSS, while GX still carries 94% of MX's swing.

**Trip bench stopped in one mismatch sample.** With the new inputs, 1 of 30 trip samples at typical (seed 26) stopped with "timestep too small" on the lower OTA output at 1.16 ms, with trapezoidal integration. The trip and threshold-grazing benches now use Gear, which gave the same trip points in the nominal run (47.25 and 67.25 mV at typical) and finished that sample. The trip bench takes about 25 s per sample instead of 12 s. With the new inputs and Gear, 30 samples gave a mean and 3 sigma of the difference of 15.5 to 25.5 mV at typical (mean 20.5 mV, sigma 1.6 mV), 12.2 to 22.7 mV at slow_cold and 18.3 to 30.1 mV at fast_hot (`signoff sim signoff/buntick.toml trip --corner X`, schematic, before the amplifier's latest revision).

**Trip points against XI's true mean (amplitude-step run).** `make amplitude-steps` runs amp_core, both comparators with kit cells on their outputs and the bench crystal, started at 60 nA of motional current (about 32 mV on XI), and lets the amplitude grow at the real crystal's rate, about 0.8% per millisecond, until the upper comparator fires. XI's mean then moves far slower than the 2 to 5 ms in which the amplifier's bias and the comparator inputs follow it. Each figure is the peak of XI in the cycle before the first edge, above XI's mean over the ten cycles before it. Runs of 2026-12-23, schematic, made before the amplifier's latest revision (the trip-bench figures beside them are from the same cells):

| Corner | Integration | Lower fires at | trip bench | Upper fires at | trip bench | Difference | XI's mean rise from 32 mV, at lower, at upper |
|---|---|---|---|---|---|---|---|
| typical | trapezoidal, 0.4 us | 43.8 mV (47.5 ms) | 47.25 mV | 63.4 mV (97.0 ms) | 67.25 mV | 19.6 mV | 5.0 mV, 16.4 mV |
| slow_cold | trapezoidal, 0.4 us | 40.3 mV (34.3 ms) | 42.25 mV | 57.1 mV (78.2 ms) | 59.25 mV | 16.8 mV | 3.5 mV, 13.4 mV |
| fast_hot | trapezoidal, 0.5 us | 48.1 mV (59.9 ms) | 50.25 mV | 71.7 mV (110.7 ms) | 73.25 mV | 23.6 mV | 6.6 mV, 19.8 mV |

Both thresholds sit 1.6 to 3.8 mV below their trip-bench values, within the 5 mV allowed, and LO fires before HI at every corner. The trip bench steps its amplitude by 1 mV a cycle, so its figures carry up to 1 mV of that step. The first slow_cold run stopped with "timestep too small" on NBIAS at 57 ms with steps of up to 0.5 us, and a run with Gear damped the crystal from 32 to 19 mV in 10 ms and never reached the lower threshold, so the bench runs trapezoidal with steps of at most 0.4 us. The fast_hot figures come from the earlier deck with 0.5 us steps. At every corner except fast_hot the lower comparator gave one edge 11 to 12 us after SETTLE fell, because XI's mean jumps as the amplifier leaves SETTLE with the crystal already swinging. The whole circuit starts from 1 mV, where no such edge was looked for.

**Edges while the amplitude grazes a threshold.** `make threshold-graze` steps the sine of the trip bench by 0.2 mV a cycle across each threshold (190 cycles) and counts every OUT edge into the kit cell. The first runs (2026-12-23, schematic, default charge tolerance) read slowest 10-90% edges of 35 to 64 ns, but the waveform showed ngspice stepping 40 ns across an edge of OUT, so the bench sets `chgtol=1e-17`. With it, slow_cold gave 172 lower and 87 upper pulses, exactly one per cycle above threshold, and edges of 1.5 to 3.6 ns; the typical run stopped with "timestep too small" on the bias mirror at 1.55 ms. With `abstol=1e-13` added and the wells on VDDH (commit c6533fc), typical and fast_hot ran through: one pulse per cycle above threshold (lower 156 and 147, upper 52 and 26, equal counts at 10% and 90% of VDDH, shortest spacing 0.99 period), but the slowest edges were 3.8 ns at typical and 10.7 ns at fast_hot, against the 2.5 ns asked for. Cause: the starved first inverter moves X1 over hundreds of nanoseconds, and two minimum stages after it sharpened that only by their gains. First fix: two more minimum thin-oxide inverters before OUT in both comparators (commit 2e7a8cf). Every corner then gave one pulse per cycle above threshold and slowest edges of 0.17 to 0.29 ns, but a hand-run DC operating point of comparator_lo alone with CMP_EN low at fast_hot (ff, 1.32 V, 70 C) showed it drawing 1.35 nA more from VDDH (9.26 against 7.92 nA), and the whole-circuit oscillator bench read 53.5 nW at fast_hot against 50.0 nW before. A minimum thin-oxide PMOS leaks about 1 nA off at fast_hot, a thick-oxide one of 0.3/0.45 um about 6 pA; a thin-oxide L of 0.5 um leaked more than the minimum length (12.1 nA), since the kit's models give the minimum length the higher threshold. Second fix: inverters 2 to 5 in thick oxide (0.3/0.45 um, the output PMOS 0.6/0.45 um), with which comparator_lo draws 5.84 nA at fast_hot in the same hand run, 2.1 nA less than the three thin-oxide stages did, and edges of 1.4 ns or less (commit 5b40745). But in the clean-clone CI run of commit dd68f09, 1 of 90 trip samples (typical, seed 14) stopped with "timestep too small" on the bench's IBIAS mirror at 1.11 ms, and the same 90 samples stopped 2 times at reltol 5e-4 and once with the IBIAS mirror replaced by a 2 nA source with 10 GOhm; each stop came while the lower comparator was firing every cycle, 0.18 to 0.5 of a cycle after XI's rising zero crossing (read from the stop times, not from waveforms). Tighter abstol and chgtol ran seed 14 through at twice the time. The five thin-oxide stages ran all 90 samples through at reltol 3e-4. Third fix: inverters 2 to 4 thin oxide and only the output inverter thick oxide, since OUT rests low and the output PMOS is the chain's main off leakage. comparator_lo then draws 7.49 nA at fast_hot (7.92 nA with the original three stages) and 3.22 nA at typical, and all 90 trip samples run through at reltol 3e-4 (schematic, `signoff sim signoff/buntick.toml trip --corner typical,slow_cold,fast_hot --samples 30`). At commit aa6c366 (`signoff sim runs/outside.toml threshold_graze --schematic --corner slow_cold,fast_hot,typical`, schematic) every corner gives one pulse per cycle above threshold (lower 156, 174 and 147 at typical, slow_cold and fast_hot, upper 52, 82 and 26, shortest spacing 0.98 to 0.99 period) and slowest edges of 0.60/0.60 ns at typical, 1.13/1.12 ns at slow_cold and 0.51/0.49 ns at fast_hot (lower/upper), against 2.5 ns. The nominal trip bench gave the same trip points with every chain tried (45.25 and 66.25 mV at typical). The comparators still have no hysteresis (pending, comparator_hysteresis).

**Trip difference over 200 mismatch samples.** An earlier run of `make trip-200` was stopped after 66 samples (mean 20.0 mV, sigma 2.5 mV). After the wells fix (commit c6533fc, `signoff sim signoff/buntick.toml trip --schematic --corner typical --samples 200 -j 5`, schematic, about 10 minutes on 5 cores) 199 of 200 samples ran at the bench's reltol 3e-4; sample 39 stopped with "timestep too small" on NBIAS at 0.69 ms, and the same deck at reltol 1e-4 gave it 47.25 and 66.25 mV, a difference of 19 mV. Over all 200: lower 40.25 to 48.25 mV (mean 45.1, sigma 1.6), upper 62.25 to 70.25 mV (mean 65.9, sigma 1.6), difference 15 to 27 mV (mean 20.8 mV, sigma 2.2 mV), none outside 5 to 35 mV. The bench resolves 1 mV, its amplitude step per cycle. These 200 ran with the comparators' earlier output chain. The 30 samples per corner that CI runs (seeds 1 to 30) run through with the present comparators at the bench's present reltol 5e-4; one stop in 200 here means that another set of samples may stop.

**Supply crossings.** `make trip-crossings` ran the trip bench once at each crossing (2026-12-23, schematic, before the amplifier's latest revision): slow_cold at 0.60 V and 1.32 V gave 42.25 and 59.25 mV (difference 17 mV), slow_cold at 0.50 V and 1.32 V the same, and fast_hot at 0.50 V and 1.08 V gave 50.25 and 73.25 mV (23 mV), each equal to its corner at the nominal supplies. Both comparators worked at every crossing. With the amplifier's latest revision the nominal trip bench reads 46.25 and 67.25 mV at typical, 42.25 and 59.25 mV at slow_cold and 50.25 and 73.25 mV at fast_hot.

## Whole circuit

**No DC solution at slow_cold with the comparators in place.** Their inputs and bias node hang on pseudo-resistors of about 1 POhm at 0 C, and ngspice fell back on its 10 us transient operating point, which left XI at 128 mV and XO at 0.49 V. The rneg bench read +344 kOhm at slow_cold and the oscillator's buffer never switched. With SETTLE high the DC solution converges at once. The state machine therefore drives SETTLE through an inverting output cell (its RTL output is `settle_n`), so SETTLE is high at the operating point, where d_cosim drives every output low, exactly as at a real power-up. The rneg bench cannot hold SETTLE high, so its operating point comes from 20 ms of transient settling.

**Re-enable steps (finding F5).** `make reenable` runs the whole circuit with the crystal near 50 mV (90 nA), EN low from 4 to 9 ms through a kit buffer, and compares XI's and XO's means over one period either side of each EN edge. The deck then matches every crystal cycle from 3 ms on to its CLK edge. A cycle runs from one rising zero crossing of the motional current to the next, and its edge is the first CLK rising edge at VDDH/2 inside it, so the lag is that edge's time after the crossing. A cycle without an edge counts as lost, and every further edge in a cycle counts as extra. The cycle still open at 12 ms is left out, because its edge falls after the end of the run. The settled lag is the mean over the last 0.5 ms before each EN edge and before the end, and the phase step is the settled lag after an edge minus the one before it. The settling time runs from the EN edge to the first cycle after which the lag stays within 20 ns of its new settled value. As in the oscillator bench, Gear at 0.1 us adds about 6 kOhm of loss to the crystal.

The figures come from `signoff sim runs/outside.toml reenable --corner CORNER --out build/signoff/reenable-CORNER` at commit a7697d4 (2026-12-23, amp_core extracted, other blocks schematic).

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| XI step, EN falls | -2.4 mV | -2.3 mV | -2.7 mV |
| XO step, EN falls | -10.7 mV | -11.4 mV | -13.2 mV |
| XI step, EN rises | +0.3 mV | +0.6 mV | +1.6 mV |
| XO step, EN rises | -0.1 mV | +0.8 mV | +6.1 mV |
| Motional current at 3 to 4 ms and 11 to 12 ms | 92.6, 93.4 nA | 92.7, 93.6 nA | 92.8, 93.3 nA |
| Crystal cycles checked | 294 | 294 | 294 |
| Lost and extra CLK edges | 0, 0 | 0, 0 | 0, 0 |
| Lag, EN high before (3.5 to 4 ms) | 9.28 us | 9.51 us | 9.30 us |
| Lag, EN low (8.5 to 9 ms) | 9.68 us | 9.90 us | 9.64 us |
| Lag, EN high after (11.5 to 12 ms) | 9.27 us | 9.48 us | 9.30 us |
| Lag range, 3 to 12 ms | 8.74 to 9.73 us | 9.19 to 9.93 us | 9.22 to 9.66 us |
| Phase step, EN falls | +0.40 us | +0.38 us | +0.34 us |
| Phase step, EN rises | -0.41 us | -0.42 us | -0.34 us |
| Settling within 20 ns, EN falls | 4.2 ms | 4.1 ms | 3.0 ms |
| Settling within 20 ns, EN rises | 2.1 ms | 2.1 ms | 1.0 ms |

Every crystal cycle has exactly one CLK edge at every corner, and every XI step is under the 5 mV that F5 allows. The earlier count of 294 edges against 295 cycles came from the last crossing before 12 ms, whose edge falls after the run's end. The phase does not step and settle at once. At typical, read period by period from the run's raw file, the lag rises by 0.22 us in the first 0.5 ms after EN falls, peaks at 9.73 us near 6.9 ms and then drifts back down by about 30 ns per ms, so the off interval ends before the lag has settled and the settling time after EN falls mostly counts the return from that peak. When EN rises the lag drops by 0.93 us to 8.74 us within 0.3 ms and climbs back over the next 2 ms. XI's mean moves on the same time scale. It ends the off interval 8.8 mV above its value before EN fell at typical (4.9 mV at slow_cold, -1.7 mV at fast_hot), and after EN rises it falls by 8.5 mV within 0.5 ms at typical (4.8 mV at slow_cold, +1.6 mV at fast_hot), while the one-period step reads +0.3 mV. The deck bounds the one-period step only, and no run with a longer off interval was made.

**Crossings.** `make crossings` runs each block's shortest benches at the crossings of the specification's ranges that the three corners leave out (runs of 2026-12-23, amp_core as noted, every other block schematic). The amplifier's benches ran on its schematic, with NG's tracking bias but before the layout was merged and before the stability bench carried the buffer's loop. The clock benches ran with the extracted amplifier and the current buffer and level shifter. The trip figures are in the comparators' notes above. No block stopped working and no row was missed at any crossing.

| Crossing | rneg | legs, EN low | amp_startup | stability | clock_duty | buffer_startup |
|---|---|---|---|---|---|---|
| ss, 0 C, 0.60 V, 1.32 V | -173 kOhm | 1.9% | 0.50 ms | 78.6 deg | 47.8% | 0.118 ms |
| ss, 0 C, 0.50 V, 1.32 V | -170 kOhm | 1.8% | 0.86 ms | 78.5 deg | 50.8% | 0.120 ms |
| ff, 70 C, 0.50 V, 1.08 V | -138 kOhm | 3.4% | 0.78 ms | 77.7 deg | 50.5% | 0.116 ms |
| ss, 0 C, res and cap bcs | -164 kOhm | 1.9% | 0.74 ms | 78.6 deg | 51.1% | 0.120 ms |
| ff, 70 C, res and cap wcs | -146 kOhm | 3.2% | 1.14 ms | 78.6 deg | 47.9% | 0.116 ms |

At ss with bcs passives the rneg and stability benches first stopped with "timestep too small" on NBIAS during their 20 ms settling run, whose steps were 10 us. They now settle with 1 us steps, which gave the figures above. buffer_startup first gave no clock at ss, 0 C, 0.50 V and 1.32 V (Clock buffer and level shifter, above).

**The duty-cycled loop on transistors.** `make scaled-loop` runs the whole circuit with the state machine through d_cosim and MODE = 1, the crystal at Lm/20 and Cm x 20 and entered at the working amplitude, for 78 ms (commit d7603ff, 2026-12-24, amp_core extracted, other blocks schematic, 3 h 25 min at typical and 3 h 4 min at slow_cold, two runs at once). Its reader is `runs/scaled_loop.tcl`. At typical START ended 1.13 ms after MODE rose, DECAY ran from 4.13 to 30.83 ms and GROW to 33.28 ms, and at slow_cold DECAY ran from 4.13 to 16.31 ms and GROW to 18.77 ms. No CLK edge was lost or extra in 2556 crystal cycles, and CMP_LO gave at most two pulses and CMP_HI one in a cycle. GROW then went to HOLD at both corners, EN high with the comparators off, because NG on the scaled crystal falls under the state machine's floor of 64 cycles: the growth from 40 to 60 mV takes about 80 cycles on the scaled crystal at typical, less the blanking. The run therefore holds no OFF and ON period, and its loop figures (ND against NG, the decay and growth time constants over whole periods) were not reached. The model on the same crystal (`signoff sim runs/outside.toml duty_cycled_scaled --corner typical`, commit 6b7fa6c, 2026-12-24) did run OFF and ON, with periods of 10.7 ms and 30.1% on VDDA, since its stand-ins give a larger NG. A scale near 10 should keep NG above 64 and is the next run (pending list, scaled_loop_periods). The supply currents in each state, averaged after MODE rose, are:

| State | typical VDDA, VDDL, VDDH | slow_cold VDDA, VDDL, VDDH |
|---|---|---|
| EN high, comparators off (44.8 and 59.3 ms) | 11.77, 5.85, 8.19 nA | 10.54, 5.00, 6.51 nA |
| EN high, comparators on (3.5 ms) | 11.36, 6.09, 53.74 nA | 10.70, 5.19, 37.72 nA |
| EN low, comparators on (26.7 and 12.2 ms) | 0.20, 6.08, 61.67 nA | 0.15, 5.19, 39.39 nA |

The duty_cycled bench weights these by the share of time that the real crystal's model run spends in each state, and takes the state with EN and CMP_EN low from the other two rows (VDDA and VDDL from DECAY, VDDH from ON with the comparators off), which the run never reached. It adds the detector's 0.243 nW (clock_watch bench at typical), although the detector is not yet in the macro. A check on the duty_cycled run's raw file of the same day gave shares of 27.3% ON and 71.8% OFF with the comparators off and 15.8 nW for the macro. The currents come from the circuits before amp_core's compensation and the clock buffer's revision. On the present circuits the oscillator bench at typical draws 11.26, 6.79 and 8.22 nA in continuous mode (`signoff sim`, 2026-12-24), so the table's VDDL reads about 0.9 nA (0.5 nW) low.

**The lost-clock model run.** `make lost-clock` (`runs/lost_clock.tcl`) runs the duty_cycled deck with the stand-in buffer's latch disabled for 1.5 s from 10 ms after the first EN fall past 1 s, 4.6 s in all. On the circuits of commit 9daf482 (before amp_core's compensation and the buffer's revision, `signoff sim runs/outside.toml lost_clock --corner typical`, 2026-12-24) CLK stopped at 1.179 s inside an OFF with 54.5 mV on XI, EN rose 0.62 ms later through the detector's stand-in and stayed high while CLK was held, and XI grew to 244 mV. When CLK came back at 2.679 s the state machine measured afresh and ran 6 whole OFF and ON periods to the end at 28.7% on VDDA, with 45.2 mV on XI at the end. The first measurement after the return spent 0.73 s in DECAY, from 244 mV down to the thresholds. EN dipped for 0.3 ms right after CLK returned, until the state machine's IDLE reached the EN register. On the merged circuits of this edition (commit afc041a's parent, same command) the run failed its own check: before the clock stopped, EN already switched every 9.6 ms from 34 ms on instead of following the model's 224 ms periods, and in the 1.5 s stop EN did not rise. The duty_cycled bench on the same circuits gives its usual 29.28% (`signoff sim signoff/buntick.toml duty_cycled --corner typical`), so the cause lies in the lost-clock deck or in how its gate cards act on the refitted stand-ins. It was not found in the time of this edition, and the figures above stand for the earlier circuits only.

## Layout

amp_core is drawn by `layout/amp_core.tcl` from the kit's Magic device generators (`make layout` writes `build/layout/amp_core.gds`, and `make layout-png` generates the picture `doc/amp_core_layout.png` from it with `layout/plot.py`). Every device sits in a row, and each row has one Metal4 track per net above it (drains and sources) and below it (gates and the tap). Each row's substrate or well tap runs along it below its devices. A row whose devices reach more than 20 um beyond that tap's Activ gets a second tap above them; only the sink row does, whose upright units are 20.7 um tall. So every part of an Activ lies within 20 um of a tie (LU.a, LU.b). The kit's KLayout deck flags only a device that lies wholly beyond the 20 um, so `make layout-check` runs `tests/layout/latchup.py`, which grows every tie by 20 um and reports any part of an Activ left outside, on the layout and on a copy built from a planted test bug without the second tap (39 sink units out of reach there, none on the layout). Metal3 stubs run straight from the device pads to their tracks, and nets that span rows meet on Metal5 trunks to the right of the rows. The MIM capacitors stand in a column beside the trunks and are strapped to them on TopMetal1. The sink units stand upright in one row, with the leg and reference units interdigitated about the middle and a dummy at each end. The gain PMOS sit in an n-well on VDDA, and the leg logic and the pseudo-resistor PMOS in n-wells on VDDH. Figures below are from the extracted layout, by `signoff extract` and `signoff run signoff/amp_core.toml` (wiring, legs bench) and by `signoff sim signoff/buntick.toml rneg` at each corner (negative resistance, with the other blocks still on their schematics).

**Generator metal under the minimum area.** The drain and source pads of narrow devices and the gate strips of short ones fail M1.d and M2.d (0.06 um² against 0.09 and 0.144). The script grows the pads outwards along the channel and the short gate strips away from it, and lands the gate via on the grown end.

**Gate contact too close to the drain on narrow devices.** At the generator's default gate contact offset (0.22 um) the gate contact's Metal1 comes within 0.16 um of the drain's on 0.15 and 0.3 um wide devices (M1.b), and on the 0.3 by 0.13 um sink switches its Metal2 within 0.12 um of the drain pad (M2.b). The script passes a larger `gate_to_polycont` for those sizes (0.25 to 0.35 um).

**MIM units.** One MIM may not exceed 5625 um² (MIM.g), and a Metal5 plate wider than 30 um needs slots. The 31 pF SN capacitor is a 4 by 7 array of 27.335 um units and the NG coupling capacitor a 2 by 2 array, which LVS merges back into the schematic's single devices. The generator joins the units of each column only, so the top-plate strap crosses every column and a Metal5 strip joins the bottom plates. A strap through the gap between unit rows made TopMetal1 notches (TM1.b, MIM.e), so it runs through the middle of a unit row.

**Strap off the grid.** With seven unit rows the SN array's top-plate strap fell on a centre line off the 5 nm grid, and snapping its two edges apart left it 1.635 um wide against TM1.a's 1.64 um. The strap's centre is now snapped before the edges are drawn.

**Enable logic coupled into XI.** In the first floorplan the XI gate track of the PMOS row ran beside the leg0_b track, which put 9.9 fF from leg0_b onto XI. The tracks in each channel are now ordered analog, supply, logic, and the XI and XO trunks are the ones nearest the rows, which leaves 0.15 fF.

**Extracted figures.** The layout passes DRC with zero errors and the latch-up check with no part out of reach, and it matches the schematic in LVS. XI carries 66 fF of wiring, XO 76 fF and NG 77 fF (5 fF of it from XI to XO), where the schematic had estimated 20, 20 and 10 fF. The whole cell has 1.18 pF of wiring capacitance. The legs bench reads 10.5, 10.1 and 14.1 nA at code 011 (typical, slow_cold, fast_hot), and the rneg bench with amp_core extracted reads -152, -164 and -139 kOhm against the -75 kOhm row. With the pulling compensation (commit 69a5004) the cell has 1.87 pF of wiring, the legs bench reads 10.49 nA at typical (`signoff run signoff/amp_core.toml`: 10.15 to 14.16 nA over the corners) and 1.93% with EN low, and the rneg bench reads -142.4 kOhm at typical. With the sink row's second tap the cell has 1.88 pF of wiring, 12.6 fF more, of which 10.8 fF lies on NBIAS, 0.3 fF on XO and none on XI, and the legs bench reads the same 10.15 to 14.16 nA (`signoff run signoff/amp_core.toml`, 2026-12-25). The compensation capacitors and NG's settle switch sit in a thick-oxide row of their own, so that no row mixes thin and thick oxide.

## Model

The model benches (`model`, `startup`, `duty_cycled`) fit `model/amp_core.va` and the XSPICE stand-ins to the transistors at their own corner (`model/fit.tcl`) before they simulate. The logic bench runs at no corner and takes the typical fit's values, typed into `benches/logic_bench.tcl`.

**A pinned XO made the transconductance grow with amplitude.** The first large-signal fit drove XI with a sine and held XO at its DC level. The PMOS gain devices then delivered their rectified current into the XO source, and the fundamental grew from 0.63 uS at 10 mV to 3.4 uS at 200 mV, which no tanh can fit. In the oscillator only capacitance and the feedback pseudo-resistor load XO, so the mean output current is zero and XI's mean rises instead. The fit now moves XI's mean with a servo until the filtered current into XO averages zero. The transconductance then falls from 0.62 uS at 10 mV to 0.23 uS at 200 mV, the tanh fits every step within 2%, and XI's mean rises by 135 mV at 200 mV, close to the 132 mV of the whole transistor circuit at typical.

**Fixtures without the reference.** The first fits of the comparators' supply current and of the other blocks' load on XI left amp_core out, so nothing held NBIAS and it rose to VDDH. The comparators then drew 6 uA and the load read 0.87 pF with 197 nS. amp_core now sits in each fixture on pins of its own, for its reference, and the load reads 0.33 pF.

**An analog copy of CLK damped the crystal.** The duty-cycled run first read a VDDA ratio of 68%, with the crystal decaying from 280 to 50 mV with a time constant of 0.17 s, where the model alone (EN low) decays with 0.38 s. The stand-in buffer's output went through a DAC bridge to an analog node for the measurements. Every CLK edge then became a breakpoint, and the first-order step that ngspice takes after each one added about 45 kOhm of loss, which the bare-crystal run cannot show. CLK now stays digital, and the start-up bench latches its first edge so that a single event reaches the analog side.

**Time reversal in the Icarus shim.** With CLK digital, the state machine's outputs, 300 ps after a CLK edge, made ngspice back up past a time that Icarus had already reached (647 "time reversal" errors in the logic bench). The model benches give the state machine a 2 us output delay (twice their largest step), longer than the largest step and short against the 30.5 us period, and no such error has come since. The transistor benches keep 300 ps.

**An estimate of the working amplitude.** The first estimate took the negative resistance as proportional to the transconductance and ignored the model's losses, and gave 398 mV. The fit now solves the model's two-port with the large-signal transconductance at each amplitude, which gives -153.4 kOhm at small amplitude (as the model's AC run) and 300 mV for the working amplitude at typical, where the start-up run settles at 298 mV. The duty-cycled bench enters MODE = 1 from that amplitude, with the motional current scaled from a 0.2 ms trial run, because the estimate from the pins' capacitances misses the amplifier's gain to XO and runs about a third high. The logic bench uses the estimate unscaled and so enters about a third above the working amplitude.

**Integration settings of the model runs.** The start-up, duty-cycled and logic benches run trapezoidal integration with steps of at most 1 us and reltol 1e-3, which took the duty-cycled run from 4.7 to under 3 minutes. The rows barely moved against 0.5 us and reltol 1e-4: the first CLK edge at typical came at 83.5 against 82.9 ms and the VDDA ratio read 29.45 against 29.56%. The working amplitude that the start-up run reads is more sensitive, because the large-signal negative resistance changes slowly near it: 252 mV at the faster settings against 298 mV before, where the two-port estimate gives 300 mV. The bare crystal loses less than 0.5 kOhm under either setting, so the difference comes from the amplifier's nonlinear current under larger steps, which the bare-crystal check cannot see.

**Duty-cycled runs at codes 001 and 111.** `make duty-codes` (2026-12-23, commit 214b592, model at typical) ran the duty_cycled bench with the amplifier fitted at each code. At code 111 the VDDA ratio is 13.6% (1.82 nW against 13.3 nW continuous, 11 whole periods, entry at 570 mV). At code 001 the bench failed its own check: EN rose only six times in 3.2 s, because with about -48 kOhm against the 30 kOhm ESR each ON lasts 0.42 s and each period 0.57 s. Over the four whole periods that the run holds, the ratio is 76% (1.51 nW against 2.0 nW, worked out from the run's raw file with the measurement package). The bench's length is set for code 011 and was not raised for this run. Duty cycling saves little at code 001, where the amplifier's margin over the crystal's loss is small.

**XSPICE hysteresis blocks stopped the model runs.** The first stand-ins used the `hyst` code model on XI's swing. The logic bench then stopped with "timestep too small" on the crystal's branch within 50 ms, and a narrower input domain made it stop at 31 us. The stand-ins now compare with a smooth tanh in a B-source (0.1 mV wide) into an ADC bridge, and the buffer's hysteresis is a digital set-reset latch.

**The checker's summary was not found.** The first logic bench runs showed no `failures` line although the checker had run, because the script read ngspice's standard output while Icarus writes into ngspice's own log. The bench now reads the log. The checker also flushes its output after the lines it prints, because nothing flushes Icarus's output when ngspice ends; whether lines are lost without the flush was not tried.

**The logic bench lost its model when the stand-ins grew.** When the comparator stand-ins began to take the enable shifts (`lo_shift_mv`, `hi_shift_mv`), the logic bench, whose model values are typed in from the duty_cycled fit rather than fitted, still held the older set, and the clean-clone CI run of commit dd68f09 stopped it with "key lo_shift_mv not known in dictionary". Its on_length_eighth fault then could not be judged, since the bench failed without the fault too. The typed-in set now holds every key that the stand-ins read, with the values of that run's duty_cycled fit at typical, and the bench runs again (0 failures, 87 periods in 1 s of the scaled crystal).

**EN-low loss.** The model scales its transconductance and its output conductance by one share, `keep`, with EN low. Taken as gm_low/gm (about 2%) it left the model 1.6, 1.4 and 3.3 kOhm short of the transistors' EN-low loss (typical, slow_cold, fast_hot), because the keeper keeps a fifth to a third of the output conductance. `fit::off_keep` now solves for the share that gives the transistors' EN-low loss on the crystal's pin and shunt capacitances, which puts keep at 1.7 to 1.8%. The model bench prints both losses in the rneg deck's loads (`signoff sim signoff/buntick.toml model`, commit 3de1e47, amp_core extracted): 1.22 against 2.15 kOhm at typical, 1.84 against 2.64 at slow_cold and 3.44 against 4.62 at fast_hot, within the 2 kOhm of its row (model_off_loss). The rest is the comparators' and the buffer's conductance on XI, which the model's load leaves out, as it does with EN high.

**Ten periods no longer fitted in 3.2 s.** With the compensated core (commit 3de1e47) the duty_cycled bench stopped at typical with "EN rose 11 times after MODE rose": its periods of 224 ms ran from 0.77 s, so the tenth whole period ended at 3.23 s. The bench needs at least 12 rising edges and had exactly 12 before. It now runs 3.4 s, which gave 29.32% (`signoff sim signoff/buntick.toml duty_cycled --corner typical`, commit c0fd0e0, 523 CPU-seconds for the whole bench with its fits).

**Fits made once per run.** The startup and duty_cycled benches both fit the large-signal transconductance (43 s) and the clock buffer (67 s) at typical, and the model, startup and duty_cycled benches all fit the small-signal model. `fit::spice` now names each deck by a hash of its text, the corner's header and the netlist without its comment lines, and keeps its log in the sign-off run's output folder. A bench that needs the same deck takes that log, or waits while another bench runs it, and notes where the log came from beside its own deck (`NAME.from`). A run of startup, duty_cycled and model at typical gave the same figures as the CI run before the change (power ratio 29.79%, first edge 85.95 ms, model error 2.95%). The folder lies inside the run's output, which each run empties, so nothing carries over from an earlier run.

**The start-up run ends at the first edge.** The startup bench simulated the whole 2.5 s to the working amplitude at every corner, about 10 CPU-minutes of CI, although its row needs only the first CLK edge (86 ms at typical). The sign-off run now stops the transient at that edge, which took the typical run to under 3 minutes with the same first_edge_s (0.085954 s, `signoff sim signoff/buntick.toml startup --corner typical`, 2026-12-24). The envelope to the working amplitude and the time to 90% of it, which only the datasheet uses, come from `tclsh benches/startup.tcl envelope` (the startup_envelope bench outside CI, which `make datasheet-runs` calls).

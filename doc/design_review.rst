Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation only. Each finding below showed a failing case, and the plan was changed to fix it. The last column names the bench or run that covers the case in this project, and says "pending" where that bench is not built yet. R1 to R3 came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Duty-cycled mode entered at the working amplitude: both comparators fire in one cycle, NG = 0 and ND = 6,000, so every OFF shrinks the amplitude until CLK stops with EN low.
     - blocker
     - Measure the decay first (START, DECAY, GROW), blank comparator events for 64 cycles after CMP_EN rises, stay continuous while NG or ND is under 64.
     - Directed cases in the state machine's Icarus bench. The duty_cycled bench enters MODE = 1 from the model's working amplitude, and the logic_bench row runs the state machine and its checker around the model from above the working amplitude.
   * - F2
     - With XI = XO at DC every gain device had VDS = VGS, 1 to 2 UT at fast_hot, so output conductance ate the negative resistance.
     - blocker
     - NMOS gates AC-coupled and biased from a replica, PMOS sized for VSD above 3 UT at fast_hot, the same structure in the buffer's first stage.
     - rneg bench at every corner, which prints each gain device's VDS/UT. The buffer's first stage became a PMOS over an NBIAS sink, biased by a servo that st1 steers (Design notes, Clock buffer and level shifter). At the crossing ff, 0.50 V, 70 C the rneg bench reads -138 kOhm (``make crossings``).
   * - F3
     - Pseudo-resistors of 10 GOhm or more took 0.4 s to 50 s to settle after power-up.
     - blocker
     - SETTLE, asserted while RESET_N is low, shorts every pseudo-resistor.
     - amp_startup and buffer_startup benches, every corner and the crossings (XI within 5 mV in 0.3 to 0.9 ms).
   * - F4
     - After a measurement at 0 C, warming to 70 C lengthens the growth by 37%, so the amplitude falls every period until CLK stops.
     - major
     - CMP_LO is enabled at the end of every OFF and a missing event sends the machine to START. Re-measurement every 64 periods. The buffer works from 10 mV.
     - Directed case with CMP_LO silent at the end of OFF in the Icarus bench and in the checker's own Icarus bench, and the drift case of the Icarus sequence bench: its behavioural crystal measured with the growth and decay rates of the model's slow_cold fit, then switched to those of its fast_hot fit, keeps the amplitude above the lower threshold or re-measures. A model run from 0 C to 70 C was not run, because the model holds one corner's parameters for a whole run.
   * - F5
     - On re-enable, charge sharing between the drifted source node and XO stepped XI by about 41 mV.
     - major
     - Leg switches driven to the rails, NMOS switches in the drains, and a keeper leg that holds the DC point while EN is low.
     - ``make reenable`` (whole circuit, 5 ms off near 50 mV, three corners): XI steps of -2.4 to -2.8 mV when EN falls and +0.2 to +1.6 mV when it rises (Design notes, Whole circuit). The per-period check finds 0 lost and 0 extra CLK edges in 294 cycles at every corner (W5).
   * - F6
     - Ratios 3 and 6 gave a trip difference of 23 to 30 mV, and 3 sigma of 12 mV took it to 38.6 mV.
     - major
     - Ratios near 3.3 and 6 and larger input and load devices, for sigma of the difference under 2.5 mV.
     - trip bench, 30 mismatch samples at every corner. ``make trip-200`` (200 samples at typical, commit c6533fc): mean 20.8 mV, sigma 2.2 mV, 15 to 27 mV, none outside 5 to 35 mV; one sample stopped at reltol 3e-4 and was run again at 1e-4 (Design notes, Comparators).
   * - F7
     - XI's mean rises with amplitude while a fixed replica stays put, so the comparators fired near 30 and 46 mV above the true mean.
     - major
     - AC-coupled comparator inputs biased through matched pseudo-resistors.
     - ``make amplitude-steps``: LO fires at 40.3 to 48.1 mV and HI at 57.1 to 71.7 mV above XI's true mean over the corners, within 5 mV of the trip bench (Design notes, Comparators).
   * - F8
     - Slow comparator edges near threshold give runt pulses and doubled edges, and a toggle flop miscounts.
     - major
     - Hysteresis and a minimum inverter after the current-starved stage, set-and-clear catch flags. Built: three minimum inverters and a thick-oxide output inverter after the starved one, and the catch flags; the hysteresis is not built (pending, comparator_hysteresis).
     - ``make threshold-graze`` at every corner (commit aa6c366): exactly one pulse per cycle above each threshold and slowest edges of 0.49 to 1.13 ns. With two thin-oxide inverters after the starved one the edges were 3.6 to 10.7 ns (Design notes, Comparators). The state machine's catch flags count a cycle once in the Icarus bench.
   * - F9
     - Large-signal gm between 40 and 60 mV is 0.74 to 0.86 of the small-signal one, so the VDDA ratio reached 37 to 40%. Long switches at VGS = 0 leak nanoamps at fast_hot.
     - major
     - 3 nA units, ON surplus of one sixteenth, minimum-length switches driven to the rails.
     - duty_cycled_power and its stretch row, duty_cycled bench on the model, averaged over whole OFF and ON periods.
   * - F10
     - Gate area and an unsized source bypass were missing from the capacitance budget, and a bare amplifier reads Rneg 3 to 4% high.
     - major
     - About 12 um² of gate per unit device, a 10 pF source bypass, and the rneg bench keeps the comparator and buffer inputs on XI.
     - rneg bench.
   * - R1
     - The leg switches cut the gain devices but not the sinks, so with one sink per leg code 011 drew all seven units, and with one common sink every code drew the same.
     - major
     - Each leg's sink has its own switch driven by EN and its CODE bit, and only the keeper's sink stays on.
     - legs bench (VDDA current against EN and code) and its row legs_off_current: 0.20, 3.6, 10.5 and 24.2 nA for EN low and codes 001, 011 and 111 at typical (schematic run of 2026-12-23).
   * - R2
     - CMP_EN rose 64 cycles before the end of OFF and events are blanked for 64 cycles after it rises, so the end-of-OFF check could never see CMP_LO and every OFF went back to START.
     - major
     - CMP_EN rises 128 cycles before the end of OFF.
     - Directed case in the Icarus bench that requires OFF to ON at a healthy amplitude.
   * - R3
     - The whole-circuit bench started near the working amplitude and ran 10 ms, so a dead amplifier still passed both clock rows.
     - major
     - The oscillator bench prints the growth of the motional current between 4 ms and 10 ms, and the project's row oscillator_growth requires it to grow.
     - oscillator bench, every corner.

Second round
------------

The first circuit was run again on a clean clone, the oscillator deck was started from 80 to 400 nA of motional current and its waveforms read, and the legs bench was run at three corners. The cases below came out of that reading. The last column names the run or bench that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The whole circuit started at 200 nA stopped at typical with "timestep too small" at 0.38 ms, cause unrecorded, and the working amplitude was never shown.
     - major
     - The stop was reproduced on the first circuit and fell on a clock buffer edge, while the level shifter's input switched. ngspice named no node, and none was found that causes it. The oscillator deck now runs abstol 0.1 pA and chgtol 1e-15, which ran through it and through every whole-circuit start tried since. No integration setting was changed (Design notes, Benches).
     - oscillator bench from 200 nA (typical, schematic, runs of 2026-12-23), and ``make working-amplitude`` for the working amplitude at three corners (README, Working amplitude).
   * - V2
     - CLK duty in the whole circuit was 38.4% (typical), 38.8% (slow_cold) and 50.4% (fast_hot), because the clock buffer's input bias rested on leakage and kept what XI was when SETTLE fell.
     - major
     - gp is set by two current sources steered by st1, copies of one current from NBIAS, so the buffer's bias settles in 0.3 to 0.7 ms wherever XI's mean goes. The clock_duty bench steps XI's mean by 15 mV and measures after the bias has settled.
     - Rows clock_duty_circuit (oscillator bench, every corner) and clock_duty_mismatch (clock_duty bench, 30 samples). The buffer's loop is in the stability bench (row buffer_phase_margin_deg).
   * - V3
     - The comparators' input pseudo-resistors were near 1 POhm at 0 C, far too slow to follow XI's mean as the amplitude grows.
     - major
     - VB is a stack of pseudo-resistor units fed with a copy of IBIAS, and each input pseudo-resistor is two such units at the same VSG, about 1.5 GOhm, so the coupling time constant is 1.7 to 4.6 ms over the corners (Design notes, Comparators).
     - Rows comparator_lo_coupling and comparator_hi_coupling (coupling bench, 1 to 10 ms, every corner). ``make amplitude-steps`` (amplifier, crystal and both comparators, growing from 32 mV): both thresholds 1.6 to 3.8 mV below their trip-bench values, LO before HI at every corner.
   * - V4
     - The whole circuit drew 63 nW at fast_hot, code 011 drew 14.5 nA and EN low 2.2 nA (15% of the on current), and the legs bench was in no row.
     - major
     - Narrow sinks replaced by series stacks of sink units, sink switches 0.3 um wide, thick-oxide leg logic (Design notes, Amplifier). EN low now draws 1.9 to 3.2% of the code-011 current.
     - Row legs_off_current (legs bench, every corner, at most 10%). README, power of each supply.
   * - V5
     - One design note said that crystal benches run trapezoidal integration, while the oscillator bench runs Gear at 0.1 us.
     - minor
     - The note now says what the decks do. The crystal_loss deck measures the loss each setting adds: 6.0 kOhm for Gear at 0.1 us, 0.72 kOhm at 0.05 us, none measurable for trapezoidal.
     - ``make crystal-loss``.
   * - V6
     - START had no way out when CMP_HI never fired, so both comparators stayed on.
     - major
     - START gives up after 65,536 cycles and RETRY waits 262,144 cycles with the comparators off before START is tried again.
     - Directed cases in the Icarus sequence bench: a crystal that levels off at 55 mV through two time-outs, then recovers.
   * - W1
     - After CMP_EN had been low, both comparators fired within 20 us of its rise with no signal, and a ramp started at the end of the 66-cycle blanking read thresholds 3 to 8 mV low (41.25/60.25 mV at typical, 34.25/49.25 mV at slow_cold against 46.25/67.25 and 42.25/59.25 mV with CMP_EN held high).
     - major
     - The input units' n-well was on TAIL, which droops with the tail off and steps up by 0.25 to 0.42 V when CMP_EN rises, kicking XG (9 or 13 units) against RG (4 units). The wells are now on VDDH, so the thresholds are within 1 mV of steady 0.4 ms after the rise. The blanking (34 cycles) and CHECK_LEAD (64 cycles) were then set from that settling (Design notes, Comparators and State machine).
     - Rows comparator_lo_enable_shift, comparator_hi_enable_shift (-2 to 2 mV) and comparator_false_pulses (0) on the trip_enable bench at every corner, with the planted fault comparator_lo_well_on_tail. The model's comparator stand-ins take the shifts from the same bench.
   * - W2
     - GROW left only on CMP_HI and HOLD never left, so a crystal whose amplitude settled between the thresholds kept both comparators on for good (about 30 nW), and one count under 64 ended duty cycling until MODE or RESET_N toggled.
     - major
     - GROW gives up after 16,384 cycles, 2.7 times the slowest growth between the thresholds at the specification's least negative resistance, and goes to RETRY. HOLD waits as RETRY does and then starts again (Design notes, State machine).
     - Directed cases in the Icarus sequence bench: an amplitude clamped at 50 mV during GROW, short ND and short NG through HOLD, and the drift of F4 from the slow_cold to the fast_hot rates of the model's fits. The checker around the model counts a time-out or wait of any other length as a failure.
   * - W3
     - The CLK duty drifted with amplitude: 50.5% at 45 mV but 54.6% at typical with 150 mV on XI, and 52.7, 45.5 and 58.3% at the working amplitude (typical, slow_cold, fast_hot). The mismatch row was taken at 40 mV only. The buffer's steering sources were unequal by design.
     - major
     - Equal steering sources of about 0.2 nA, each behind a switch on st2 that blocks its backward current, and the pull-up trimmed 15% longer (Design notes, Clock buffer and level shifter). From 20 mV to the working amplitude the duty now holds 45 to 55% at typical and slow_cold, and at fast_hot above about 50 mV. At fast_hot it reads 41.8% at 20 mV and 44.9% at 40 mV, after four recorded changes, which stays open in the pending list (clock_duty_small_amplitude).
     - Rows clock_duty_working (whole circuit started at its working amplitude, every corner) and clock_duty_working_mismatch (30 samples at 197 mV with XI's mean raised as amp_core raises it). The datasheet's duty curve from 20 mV to the working amplitude (``sh runs/datasheet.sh clock_duty``).
   * - W4
     - A clock lost while EN is low left the amplifier off for good, because the state machine runs on CLK and EN is registered. Found by reading.
     - major
     - A clock-stop detector (``cells/clock_watch.sp``) raises STALL after about 0.6 ms without a CLK edge. STALL forces EN high after the EN register and holds the state machine in IDLE, which then starts a fresh measurement when CLK returns. The detector is not yet in the macro: with it there, rneg, stability and amp_startup stopped with "timestep too small" on IBIAS at some corners (Design notes, Clock-stop detector), so the item stays open in the pending list (clock_watch_in_macro).
     - clock_watch bench with rows clock_watch_trip, clock_watch_release, clock_watch_false_pulses (every corner) and clock_watch_power (typical), and the planted fault clock_watch_precharge_phase. Icarus cases for a clock lost in OFF, ON and DECAY. ``make lost-clock``: the duty-cycled model run with CLK held for 1.5 s inside an OFF (Design notes, Whole circuit).
   * - W5
     - The re-enable run counted 294 CLK edges against 295 crystal cycles. Read period by period, every cycle had its edge and the missing one fell after the run's end.
     - minor
     - The deck now matches each crystal cycle to its CLK edge and drops the cycle still open at the end. No circuit change.
     - ``make reenable``: 0 lost and 0 extra edges in 294 cycles at every corner, with the lag of CLK behind the crystal and its course after each EN edge (Design notes, Whole circuit).
   * - W6
     - The duty-cycled macro power (13.9 nW) was an estimate from the blocks' supply currents that left out amp_core's VDDH branches and took the buffer's current from a 6 mV fit. Found by reading.
     - minor
     - The duty_cycled bench now weights each supply's current in each state of EN and CMP_EN, measured on transistors in the scaled-crystal run (W7), by the time that the real crystal's model run spends in that state, and adds the detector's power from its own bench. That run never had EN and CMP_EN low together, so that state takes VDDA and VDDL from DECAY and VDDH from ON with the comparators off. A check run at typical gave 15.8 nW (2.4 s of Tcl on the duty_cycled run's raw file at commit afc041a's parent), against the earlier estimate of 13.6 nW.
     - duty_cycled bench (macro_duty_cycled_nw), with the per-state currents of ``make scaled-loop`` (commit d7603ff).
   * - W7
     - The duty-cycled loop had never run on transistors, and the model's comparator stand-ins keep fixed thresholds.
     - major
     - One transistor run with the crystal at Lm/20 and Cm x 20, entered at the working amplitude, at typical and slow_cold (``make scaled-loop``, commit d7603ff, 2026-12-24, 3 h 25 min and 3 h 4 min). START, DECAY and GROW ran on transistors with no lost or extra CLK edge in 2556 cycles and at most two CMP_LO pulses and one CMP_HI pulse per cycle. GROW then went to HOLD at both corners, because NG on the scaled crystal falls under the state machine's fixed floor of 64 cycles, so the run holds no OFF and ON period. The model on the same crystal at typical ran OFF and ON (duty_cycled_scaled, 30.1% on VDDA). A run at a smaller scale (about 10) is open in the pending list (scaled_loop_periods).
     - ``make scaled-loop``, and the model's duty_cycled_scaled run outside CI (Design notes, Whole circuit).
   * - W8
     - The reactance that the motional branch sees was about 30 kOhm larger in magnitude with EN high, so the clock ran 10.4, 11.3 and 17.0 ppm faster with the amplifier on (typical, slow_cold, fast_hot), and in duty-cycled mode it was off by an amount that moves with the ON share. With EN low the macro added 4.4 to 14.1 kOhm of loss.
     - major
     - SN's bypass is 31 pF and NG's pseudo-resistor 100 um long, which removes most of the transconductance's phase lead, and each leg switches a thick-oxide MOS capacitor onto XO with its enable, which cancels the rest at every code up to 011 (Design notes, Amplifier). The offset at code 011 is now -1.46, -0.23 and +1.24 ppm, and the loss with EN low 2.2 to 4.6 kOhm. At code 111 the clock is still 10 to 20 ppm faster with EN high, and the whole circuit near 45 mV reads -2.83 ppm at typical, which no row holds.
     - Row en_pulling on the pulling bench (at most 2 ppm in magnitude, code 011, every corner), with the planted fault pulling_compensation_phase. Row model_off_loss (the model's EN-low loss within 2 kOhm of the transistors'). ``reenable_periods`` outside CI for the crystal's period with EN high and low (Design notes, Amplifier).
   * - W9
     - The code-011 EN offset balances at the benches' bias of about 2.1 nA. At exactly 2 nA it reads -2.05 ppm at typical.
     - minor
     - None. The datasheet states the bias.
     - Pulling deck without its 10 GOhm, outside CI.

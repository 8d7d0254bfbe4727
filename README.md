# buntick

buntick is a duty-cycled 32.768 kHz crystal-oscillator macro for the always-on real-time-clock domain of a power-management chip, in IHP SG13G2. A subthreshold push-pull amplifier keeps the crystal oscillating from a 0.55 V rail. Two amplitude comparators and a small state machine measure how many crystal cycles the oscillation takes to decay between two amplitudes with the amplifier off and to grow back with it on, and then switch the amplifier on and off in that ratio. A self-biased squaring buffer and a Wilson level shifter deliver the clock as a 1.2 V square wave. A clock-stop detector, built and benched as its own block but not yet joined to the macro, is to turn the amplifier back on if the clock is ever lost while it is off.

```
             crystal (off chip)
         XI o----[ Rm Lm Cm ]----o XO        6 pF from each pin to VSS, 1.5 pF shunt
          |   |                  |
          |   +--| amp_core |----+   VDDA   CODE[2:0], EN, SETTLE, IBIAS
          +--C--| comparator_lo (40 mV) |--> CMP_LO   VDDH, CMP_EN, SETTLE
          +--C--| comparator_hi (60 mV) |--> CMP_HI
          +--C--| clock_buffer |--| level_shifter |--> CLK (1.2 V)
                     VDDL              VDDL / VDDH  |
                                         CLK --| clock_watch |--> STALL   VDDH, IBIAS (not yet in buntick)
   CLK, CMP_LO, CMP_HI, STALL, MODE, RESET_N --> duty_cycle_fsm (VDDD) --> EN, CMP_EN, SETTLE
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of the project with an empty HOME (commit e658f6b, 2026-12-24, 27 minutes on 8 cores), which ends in SIGNOFF PASS for both configurations and used 116.9 minutes of CPU time (user plus system); a second run of the same circuits used 132.2 minutes (below). The trip bench (90 runs, 23 minutes), the three whole-circuit oscillator runs (20 minutes, plus 6 for the main job before the tests) and the clock_duty bench (33 runs, 18 minutes) take most of it. `amp_core` is simulated from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads, so signoff labels those rows "on the schematic". The model rows fit the Verilog-A model and the stand-ins to those same netlists at each corner before they simulate. The corners are those of the locked limits: typical (tt, 0.55 V, 1.2 V, 27 C), slow_cold (ss, 0.50 V, 1.08 V, 0 C) and fast_hot (ff, 0.60 V, 1.32 V, 70 C). The rows that the clock buffer's revised bias moves (the oscillator bench's rows, CLK duty, the buffer's phase margin and its first edge) and the power table below come instead from `signoff sim` runs of the revised buffer on 2026-12-24 (design notes, Clock buffer and level shifter). The latest clean-clone run of `.ci/run` with an empty HOME (commit 8490518, 2026-12-25, 40 minutes on 8 cores, with the sink row's second substrate tap and the trip_enable bench at reltol 3e-4) ended in SIGNOFF PASS for amp_core and SIGNOFF OPEN for buntick. The pulling bench's operating point at slow_cold stops with "timestep too small", so the en_pulling row and its planted fault are open in `signoff/pending`, and every other row passed (34 of 35). That run used 151.8 CPU-minutes (user 148.0, system 3.8), and one of commit f052137, with the same circuits and benches, 146.5, over the 120 that a two-core machine allows, so CI is not yet within its budget. The table below still holds the earlier run's figures where no later run is named. The [datasheet](doc/datasheet.md) gives the main curves.

| Row | Limit | typical | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Negative resistance, code 011, comparator and buffer inputs on XI | at most -75 kOhm | -145.4 kOhm | -156.3 kOhm | -143.5 kOhm | rneg | extracted core, other blocks' inputs from the schematic |
| Continuous power, VDDA, VDDL, VDDH and IBIAS, logic excluded | at most 40 nW | 19.8 nW | | | oscillator | extracted core, other blocks schematic |
| CLK frequency | 32735.2 to 32800.8 Hz (typical), 32440 to 33096 Hz | 32775.2 Hz | 32775.4 Hz | 32775.5 Hz | oscillator | extracted core, other blocks schematic |
| Motional current growth over 80 periods from 1 ms, from 80 nA | above 0% | 1.85% | 1.98% | 1.87% | oscillator | extracted core, other blocks schematic |
| CLK duty, whole circuit, 50 periods ending near 3.8 ms | 40 to 60% | 48.2% | 49.9% | 46.1% | oscillator | extracted core, other blocks schematic |
| CLK duty, 40 mV peak on XI | 40 to 60% | 47.9% | 49.8% | 44.9% | clock_duty | schematic |
| CLK duty, mean and 3 sigma of 30 mismatch samples | 40 to 60% | 44.1 to 51.4% | | | clock_duty | schematic |
| CLK duty, whole circuit started at its working amplitude, 20 periods from 1.2 ms | 40 to 60% (the project's own row) | 49.8% | 49.6% | 50.7% | clock_duty_working | extracted core, other blocks schematic |
| CLK duty, 197 mV peak on XI with its mean 121.6 mV up, mean and 3 sigma of 30 mismatch samples | 40 to 60% (the project's own row) | 42.4 to 53.6% | | | clock_duty | schematic |
| Comparator trip difference, mean and 3 sigma of 30 samples | 5 to 35 mV | 12.4 to 30.7 mV | 9.8 to 28.8 mV | 14.5 to 34.1 mV | trip | extracted core, other blocks schematic |
| Comparator input coupling time constant, lower and upper | 1 to 10 ms | 3.12, 3.23 ms | 4.67, 4.83 ms | 1.76, 1.83 ms | coupling | schematic |
| Comparator threshold after the 34-cycle blanking that follows CMP_EN low, minus the one with CMP_EN held high, lower and upper | -2 to 2 mV (the project's own row) | -0.50, -0.75 mV | -0.50, -1.00 mV | -0.25, -0.50 mV | trip_enable | extracted core, other blocks schematic |
| Comparator OUT pulses after the blanking without a signal above threshold | 0 (the project's own row) | 0 | 0 | 0 | trip_enable | extracted core, other blocks schematic |
| Phase margin of the amplifier's bias loop | at least 60 deg | 78.1 deg | 78.5 deg | 77.9 deg | stability | extracted core, other blocks schematic |
| Phase margin of the clock buffer's bias loop | at least 60 deg | 93.8 deg | 89.2 deg | 126.8 deg | stability | extracted core, other blocks schematic |
| XI's DC level within 5 mV, from power-up | at most 100 ms | 0.31 ms | 0.39 ms | 0.31 ms | amp_startup | extracted core, other blocks schematic |
| First CLK edge from power-up | at most 100 ms | 0.116 ms | 0.121 ms | 0.115 ms | buffer_startup | extracted core, other blocks schematic |
| VDDA current with EN low, share of code 011 | at most 10% | 1.9% | 1.9% | 3.5% | legs | extracted |
| VDDA current at code 011 (`signoff/amp_core.toml`) | 7.5 to 18 nA | 10.5 nA | 10.1 nA | 14.1 nA | legs | extracted |
| Model against transistors, negative resistance error | at most 10% | 2.95% | 2.55% | 5.41% | model | model fitted to the extracted core |
| Start-up from 1 mV on XI to the first CLK edge | at most 3 s | 86.0 ms | 0.07 ms | 110.4 ms | startup | model fitted to the extracted core and schematic buffer |
| VDDA duty-cycled power over continuous (stretch: at most 35%) | at most 50% | 29.79% | | | duty_cycled | model fitted to the extracted core and schematic comparators |
| Failures of the checker around the model | 0 | 0 | | | logic | RTL and model |
| State machine outputs unknown after reset | 0 | 0 | | | logic | RTL |
| Worst slack of the routed state machine, 5% derate, slow and fast Liberty | at least 0 ns | 0.260 ns (slow), 0.108 ns (fast) | | | flow | routed netlist |
| Detailed-routing violations | 0 | 0 | | | flow | routed netlist |

The whole-circuit rows come from a 3.84 ms run started at 80 nA of motional current (about 42 mV on XI) with the state machine in continuous mode through d_cosim, every figure over whole CLK periods from 1 ms on: frequency and power over 90 periods, growth between the first and the last ten of them, duty over the last 50. The 10 ms run of the earlier figures took frequency over 160 periods from 4 ms and power over 5 ms, so its frequencies differed by up to 1.8 Hz (55 ppm), its growth (4 to 10 ms, 164 periods) read about twice as much and its duty (from 8 ms) differed by up to 0.4%. The comparators' thresholds after CMP_EN rises come from the trip_enable bench: ramps of 0.25 mV a cycle that reach each threshold right after the state machine's 34-cycle blanking, once after CMP_EN was low from the operating point and once with CMP_EN held high; the difference is the row. The start-up at slow_cold reads 0.07 ms because the clock buffer there already gives full-swing edges from 0.4 mV, below the 1 mV start. The duty-cycled run enters MODE = 1 at 253 mV on XI, averages VDDA over 10 whole OFF and ON periods and puts the whole macro, as an estimate from the blocks' supply currents, at 13.6 nW against 19.5 nW in continuous mode. The state machine's slack is its hold margin, since setup has the whole 30.5 us period. All five planted faults were caught in the same run: a drain stub on the wrong track in the layout script fails LVS, a level-shifter pull-down gated from the wrong input fails buffer_startup, an ON length of NG + NG/8 fails logic_bench (85 failures), an upper comparator built with the lower one's 9:4 ratio fails duty_cycled_power, because the state machine then holds the amplifier on (100%), and the lower comparator's input well tied to its tail instead of VDDH fails comparator_lo_enable_shift at every corner (-3 to -3.75 mV).

The power of each supply in the same whole-circuit runs, continuous mode, code 011:

| Supply | typical | slow_cold | fast_hot |
|---|---|---|---|
| VDDA (amplifier) | 6.18 nW | 5.58 nW | 8.70 nW |
| VDDL (clock buffer, level shifter input) | 3.74 nW | 2.95 nW | 9.53 nW |
| VDDH (bias, comparators off, level shifter, CLK) | 9.88 nW | 7.03 nW | 31.32 nW |
| Total | 19.8 nW | 15.6 nW | 49.6 nW |

The specification's 40 nW applies at typical only. VDDH draws 24 nA at fast_hot, and no breakdown of it by device was made. A DC check of single devices at fast_hot shows a minimum-length thin-oxide PMOS, 0.3 um wide, leaking about 1 nA from 1.32 V, and the level shifter and the comparators' output chains hold several such devices. Each comparator's output inverter, whose PMOS is off while OUT rests low, is thick oxide, which leaks a few pA there. The comparators' input bias, which runs even with CMP_EN low so that their inputs keep following XI's mean, adds about 2.4 nW at typical.

## Working amplitude

The crystal settles where the amplifier's large-signal negative resistance falls to the crystal's 30 kOhm. `make working-amplitude` runs the whole circuit in continuous mode from a start below and one above that point at each corner, takes the growth of the motional current over 5 ms (corrected for the 6.0 kOhm that the bench's integration adds) and interpolates to zero growth. The figures below come from those runs (2026-12-23, amp_core extracted, the other blocks schematic, before the comparators' last revision).

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| Starts, motional current | 300, 500 nA | 150, 300 nA | 300, 500 nA |
| Growth in 5 ms at those starts | +0.53%, -0.50% | +1.93%, -0.34% | +1.41%, -0.15% |
| Working motional current | 401 nA | 276 nA | 479 nA |
| XI peak | 207 mV | 143 mV | 243 mV |
| XO swing, peak to peak | 343 mV | 229 mV | 446 mV |
| Crystal drive power | 2.6 nW | 1.2 nW | 3.5 nW |
| CLK duty | 52.7% | 45.5% | 58.3% |
| Rise of XI's mean above its DC level | 132 mV | 87 mV | 166 mV |
| VDDA power | 6.2 nW | 4.9 nW | 9.2 nW |

The amplitude is limited by rectification, not by the legs' current. The PMOS gain devices conduct more on XI's negative half cycle, and the feedback pseudo-resistor lets XI's mean rise until the average current balances, so VSG falls. At slow_cold from 500 nA XI's mean sat 222 mV above its DC point, XO dipped below VSS and the VDDA current fell from 11 to 3.2 nA. The CLK duty in the table above was read before the clock buffer's bias was revised (design notes, Clock buffer and level shifter). The clock_duty_working bench now starts the whole circuit at each corner's working motional current and reads 49.8, 49.6 and 50.7% (typical, slow_cold, fast_hot) over 20 periods from 1.2 ms, with 197, 136 and 234 mV on XI and its mean 122, 79 and 154 mV above its DC level (`signoff sim signoff/buntick.toml clock_duty_working`, 2026-12-24, amp_core extracted, other blocks schematic).

## Design choices

SG13G2 has no low-threshold MOS, so the amplifier runs from 0.5 to 0.6 V on long-channel `sg13_lv` devices, where 0.55 V leaves room for one PMOS in weak inversion above an NMOS and its current sink. The comparators, the clock output and the state machine run from 1.08 to 1.32 V. VDDA feeds the amplifier alone, on its own pin, so its power can be measured and duty-cycled by itself. The temperature range is 0 to 70 C.

Drive is set by a 2 nA bias current into IBIAS and a 3-bit binary leg code on CODE[2:0]. One leg unit carries 3 nA, so the default code 011 gives 9 nA, which puts the negative resistance between -146 and -160 kOhm over the corners (table above) against a 30 kOhm crystal. The code is on pins so that a board can trade power for margin on a slower crystal, and a later revision can search it on chip at start-up.

Every self-biased node is shorted by SETTLE while RESET_N is low and then biased through a pseudo-resistor whose conductance a copy of the bias current sets, so it keeps its value over the corners. The clock buffer's input is biased by two current sources that st1 steers, so its bias follows XI's mean within a millisecond and holds the clock near 50% duty. With a crystal that never reaches the upper threshold, the state machine gives up its start after 65,536 cycles and tries again after a wait with the comparators off.

## State machine

The state machine (`rtl/duty_cycle_fsm.sv`) runs on CLK. Reset and MODE = 0 hold it in IDLE with the amplifier on. With MODE = 1 it measures the decay from the upper to the lower threshold with the amplifier off (ND cycles) and the growth back with it on (NG cycles), and then alternates OFF and ON in that ratio. Every state has an exit, so no crystal can keep the comparators on for good.

| State | EN | CMP_EN | Leaves when |
|---|---|---|---|
| IDLE | 1 | 0 | at once, to START (held here by reset, MODE = 0 or STALL) |
| START | 1 | 1 | CMP_HI is seen, to DECAY; no CMP_HI within 65,536 cycles, to RETRY |
| DECAY | 0 | 1 | a cycle comes without CMP_LO, to GROW; ND counts the cycles between the thresholds |
| GROW | 1 | 1 | CMP_HI is seen, to OFF, or to HOLD if ND or NG is under 64; no CMP_HI within 16,384 cycles, to RETRY |
| OFF | 0 | 1 in its last 64 cycles | ND cycles have passed, to ON; to START if CMP_LO was not seen in the last 16 cycles |
| ON | 1 | 0 | NG + NG/16 cycles have passed, to OFF; every 64th time to START |
| HOLD | 1 | 0 | 262,144 cycles have passed, to START |
| RETRY | 1 | 0 | 262,144 cycles have passed, to START |

Comparator events are ignored for 34 cycles after CMP_EN rises. The GROW bound is 2.7 times the slowest growth from 40 to 60 mV at the specification's least negative resistance (75 kOhm small-signal, about 60 kOhm between the thresholds).

Since a state machine that runs on CLK cannot notice that CLK has stopped, a clock-stop detector (`cells/clock_watch.sp`) watches CLK on VDDH. Two 108 fF capacitors are recharged in turn by CLK's two levels and drained by about 90 pA from IBIAS, so a clock that stays at one level for about 0.6 ms lets one of them fall to the threshold of a NAND gate, and STALL rises. The trip then clears the drained capacitor to VSS and feeds the sink from VDDH, which gives the trip hysteresis and keeps the sink from resting at zero current on IBIAS. STALL forces EN high through an OR after the EN register, so the amplifier restarts the crystal without any CLK edge. It also sets a two-flop synchroniser that holds the state machine in IDLE, and when CLK returns, STALL falls within a few tens of nanoseconds and the machine starts a fresh measurement in START instead of finishing a stale OFF count.

The detector is not yet part of `cells/buntick.sp`. With it there, the rneg, stability and amp_startup benches stopped with "timestep too small" on IBIAS at some corners, and the macro's locked rows come first (design notes, Clock-stop detector). Its own bench and rows run in CI, the transistor benches hold the state machine's STALL input low, and the model runs carry a stand-in of it. The item is open in `signoff/pending`.

## Pins

| Pin | Range | Use |
|---|---|---|
| VDDA | 0.50 to 0.60 V | Amplifier |
| VDDL | equal to VDDA | Clock buffer and the low side of the level shifter |
| VDDH | 1.08 to 1.32 V | Comparators, level-shifter output, CLK driver, leg logic |
| VDDD | equal to VDDH | State machine |
| VSS | 0 V | Ground and substrate |
| XI, XO | analog | Crystal pins, XI is the amplifier input |
| IBIAS | 2 nA into the pin | Bias reference. All benches but the comparator ones feed 2 nA with 10 GOhm from VDDH beside it, about 2.1 nA (datasheet, Operating conditions) |
| CODE[2:0] | VDDH logic | Leg code, default 011 |
| MODE | VDDH logic | 0 continuous, 1 duty-cycled |
| RESET_N | VDDH logic | Asynchronous reset, continuous operation with SETTLE high |
| CLK | 0 to VDDH | Clock output, 20 fF load |
| STALL | VDDH logic | State machine input from the clock-stop detector, high after about 0.6 ms without a CLK edge; held low until the detector joins the macro |

## Layout

`amp_core` is drawn by `layout/amp_core.tcl` from the kit's Magic device generators (`make layout`, about 92,900 um², most of it the 31 pF SN bypass). The 37 sink units stand in one row with a dummy at each end, the leg and reference units interdigitated about its middle. The gain units lie in mirror-symmetric order along one row each, and the MIM capacitors stand in a column beside the trunks. Every row has a substrate or well tap below its devices, and the sink row a second one above its 20.7 um units, so that every part of an Activ lies within 20 um of a tie (latch-up rules LU.a and LU.b). Its configuration `signoff/amp_core.toml` holds it to zero DRC errors, an LVS match and its code-011 current on the extracted netlist. The kit's KLayout deck flags only a device that lies wholly beyond 20 um of a tie, so `make layout-check` (`tests/layout/latchup.py`, part of `make test`) measures every part of every Activ, and checks that it catches a planted test bug that leaves out the sink row's second tap. The other blocks are simulated from their schematics, with estimated wire loads.

![amp_core layout](doc/amp_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the top level `buntick.sp` |
| `layout/` | The Magic script that draws `amp_core`, and the generator of its picture |
| `rtl/` | The state machine in SystemVerilog |
| `benches/` | ngspice testbenches, the crystal model, the stability script, the model benches and the state machine's d_cosim wrapper |
| `model/` | The Verilog-A model of `amp_core` and the Tcl fit of it and of the XSPICE stand-ins |
| `tcl/` | The measurement package `measure`, which reads ngspice raw files |
| `flow/` | The stock OpenROAD flow script of the state machine and its constraints |
| `tests/` | The state machine's testbenches and checker, the measurement package's tcltest cases and their decks, the layout's latch-up check, and the planted faults |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `runs/` | The configuration and scripts of the runs made outside CI |
| `doc/` | Datasheet, design review, design notes, the datasheet's curves and their data |

## Running

The project needs ngspice 45, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

The main job, the whole circuit on transistors at the typical corner (about 6 minutes on one core, building the state machine, the model and the layout first):

    make oscillator

The tests, which build the state machine, the Verilog-A model and the layout, run the state machine's Icarus testbenches, the layout's latch-up check and the measurement package's tcltest cases, and then `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing, runs both steps and prints its CPU time, which must stay under 120 minutes so that CI also finishes on a machine with two cores. The run above used 116.9 minutes, but a second clean-clone run of commit d02bf6f (only a bench comment and documents changed) used 132.2 minutes, with every bench 7 to 26% slower on the same machine, and a third, of commit 5cb4b75 (two small simplifications with the same figures), used 105.5 minutes, so CI's CPU time is not yet safely under 120 minutes. The design notes (Benches, CI time) give each bench's share in both runs. The runs outside CI are make targets, each recorded with its results in the design notes or below: `make crossings`, `make reenable`, `make working-amplitude`, `make crystal-loss`, `make amplitude-steps`, `make trip-200`, `make threshold-graze`, `make trip-crossings` and `make duty-codes`. `make flow` runs the state machine through the stock flow alone, and `make datasheet-runs` and `make datasheet-plots` remake the datasheet's curves.

# buntick datasheet

buntick is a 32.768 kHz crystal-oscillator macro in IHP SG13G2 for an always-on real-time-clock domain. A subthreshold push-pull amplifier on its own 0.55 V supply keeps the crystal running, and a self-biased squaring buffer with a Wilson level shifter delivers CLK at 1.2 V. In duty-cycled mode a small state machine measures how many cycles the crystal takes to decay between two amplitudes with the amplifier off and to grow back with it on, and then switches the amplifier in that ratio, so that VDDA burns power only for the share of time that the crystal's own losses need.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| XI | analog | | Crystal pin, amplifier input |
| XO | analog | | Crystal pin, amplifier output |
| VDDA | supply | 0.50 to 0.60 V | Amplifier |
| VDDL | supply | equal to VDDA | Clock buffer and level-shifter input |
| VDDH | supply | 1.08 to 1.32 V | Comparators, level-shifter output, CLK driver, leg logic |
| VDDD | supply | equal to VDDH | State machine |
| VSS | ground | 0 V | Ground and substrate |
| IBIAS | input | 2 nA into the pin | Bias reference |
| CODE[2:0] | input | VDDH logic | Leg code, 3 nA a unit, default 011 |
| MODE | input | VDDH logic | 0 continuous, 1 duty-cycled |
| RESET_N | input | VDDH logic | Asynchronous reset, continuous operation with every self-biased node shorted |
| CLK | output | 0 to VDDH | Clock, 20 fF load |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| VDDA, VDDL | 0.50 V | 0.55 V | 0.60 V |
| VDDH, VDDD | 1.08 V | 1.20 V | 1.32 V |
| Temperature | 0 C | 27 C | 70 C |
| IBIAS | | 2 nA, in the benches with 10 GOhm from VDDH beside it (about 2.1 nA) | |
| Crystal | 32.768 kHz, ESR 30 kOhm, Cm 3.5 fF, C0 1.5 pF, 6 pF from each pin to VSS | | |

Every figure below is taken with that bias of about 2.1 nA, except those of the comparator benches that drive XI themselves (trip, coupling, threshold_graze), which feed amp_core's IBIAS from a 1:1 PMOS mirror of an ideal 2 nA.

The three corners below are the specification's: typical (tt, 0.55 V, 1.2 V, 27 C), slow_cold (ss, 0.50 V, 1.08 V, 0 C, passives at their highest resistance) and fast_hot (ff, 0.60 V, 1.32 V, 70 C, passives at their lowest).

## Electrical characteristics

Every figure in this table comes from the sign-off run of `.ci/run` on a clean clone at commit e658f6b (2026-12-24), unless its row names another run. The source column says what was simulated: "extracted" is the amplifier core from its Magic extraction (capacitance only) with the other blocks' schematics around it, "schematic" a block simulated from its schematic, and "model" the Verilog-A amplifier with XSPICE stand-ins, all fitted in the same run and at the same corner to the extracted core and the schematic blocks.

| Parameter | Conditions | typical | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Negative resistance | code 011, 32.768 kHz, comparator and buffer inputs on XI | -145.4 kOhm | -156.3 kOhm | -143.5 kOhm | at most -75 kOhm | extracted |
| VDDA current | code 011, EN high | 10.5 nA | 10.1 nA | 14.1 nA | 7.5 to 18 nA | extracted |
| VDDA current with EN low | share of code 011 | 1.9% | 1.9% | 3.5% | at most 10% | extracted |
| Continuous power | VDDA, VDDL, VDDH and IBIAS, logic excluded | 19.5 nW | 15.4 nW | 48.8 nW | at most 40 nW at typical | extracted core, schematic blocks |
| VDDA power, duty-cycled | over continuous, 10 whole periods | 29.79% | | | at most 50% (stretch 35%) | model |
| Whole macro power, duty-cycled | each state's supply currents on transistors (scaled-crystal run, commit d7603ff) weighted by the model run's state shares, detector included | 15.8 nW | | | | model shares, extracted core and schematic blocks |
| Start-up | 1 mV on XI to the first CLK edge | 86.0 ms | 0.07 ms | 110.4 ms | at most 3 s | model |
| Start-up to 90% of the working amplitude | from 1 mV on XI | 1.28 s | 1.22 s | 1.14 s | | model |
| Smallest XI amplitude for a full-swing CLK edge | sine from 0, 0.2 mV a cycle | 1.6 mV | 0.4 mV | 2.0 mV | | schematic |
| CLK frequency | whole circuit, continuous mode, 90 periods from 1 ms | 32773.7 Hz | 32776.8 Hz | 32775.6 Hz | 32440 to 33096 Hz | extracted core, schematic blocks |
| CLK duty | whole circuit, continuous mode, 50 periods ending near 3.8 ms | 50.3% | 51.1% | 48.2% | 40 to 60% | extracted core, schematic blocks |
| CLK duty | 40 mV peak on XI, revised buffer (`signoff sim`, 2026-12-24) | 47.9% | 49.8% | 44.9% | 40 to 60% | schematic |
| CLK duty | whole circuit started at its working amplitude, 20 periods from 1.2 ms, revised buffer (`signoff sim`, 2026-12-24) | 49.8% | 49.6% | 50.7% | 40 to 60% (the project's own limit) | extracted core, schematic blocks |
| Lower and upper trip amplitude | above XI's mean, nominal devices, 1 mV a cycle | 45.3, 66.3 mV | | | | schematic (the duty_cycled bench's fit) |
| Lower and upper threshold after enable | after the 34-cycle blanking that follows CMP_EN low, minus the one with CMP_EN held high | -0.50, -0.75 mV | -0.50, -1.00 mV | -0.25, -0.50 mV | -2 to 2 mV (the project's own limit) | schematic |
| Comparator OUT edges | 10-90%, amplitude grazing each threshold by 0.2 mV a cycle, into a kit inverter | 0.60 ns | 1.13 ns | 0.51 ns | 2.5 ns (design review) | schematic, `make threshold-graze` at commit aa6c366 |
| Trip difference | mean and 3 sigma of 30 mismatch samples | 12.4 to 30.7 mV | 9.8 to 28.8 mV | 14.5 to 34.1 mV | 5 to 35 mV | schematic |
| Comparator input coupling | time constant, lower and upper | 3.12, 3.23 ms | 4.67, 4.83 ms | 1.76, 1.83 ms | 1 to 10 ms | schematic |
| Amplifier bias loop phase margin | motional branch removed | 78.1 deg | 78.5 deg | 77.9 deg | at least 60 deg | extracted core, schematic blocks |
| XI settled after power-up | within 5 mV | 0.31 ms | 0.39 ms | 0.31 ms | at most 100 ms | extracted core, schematic blocks |
| First CLK edge after power-up | 40 mV peak on XI | 0.116 ms | 0.120 ms | 0.116 ms | at most 100 ms | schematic |
| Model negative resistance error | against the transistors | 3.0% | 2.6% | 5.4% | at most 10% | model and extracted |
| State machine slack | routed, 5% derate, slow and fast Liberty | 0.260 ns (slow), 0.108 ns (fast) | | | at least 0 | routed netlist |

The continuous power at slow_cold and fast_hot comes from the same whole-circuit runs as the typical figure. The specification holds it at typical only.

## Frequency

The crystal sees the macro's reactance in series with its motional arm, so whatever moves that reactance pulls the clock. One ppm is 2.78 kOhm of reactance for Cm = 3.5 fF. Each leg switches a capacitance onto XO with its enable, which brings the reactance with EN high close to the one with EN low at code 011, at the three corners and with the benches' bias of about 2.1 nA. The balance moves with the bias current and the supplies. With exactly 2 nA into IBIAS the code-011 offset is -2.05 ppm at typical, and +4.36 ppm at VDDA 0.60 V with VDDH 1.08 V, fast transistors and 70 C (the pulling deck with its 10 GOhm removed, `signoff sim` at commit bdcb200, amp_core extracted, other blocks schematic).

The project's own row holds the code-011 offset to 2 ppm at the three corners. It is open, because the pulling bench's operating point at slow_cold fails on the present circuits (`signoff/pending`). The table gives the pulling bench's figures from the AC response at 32.768 kHz (`signoff sim signoff/buntick.toml pulling`, amp_core extracted, other blocks schematic), at typical and fast_hot from commit bdcb200 and at slow_cold from commit 69a5004, before the clock buffer's revision:

| Offset, EN high against EN low | typical | slow_cold | fast_hot |
|---|---|---|---|
| Code 001 | -1.71 ppm | -1.42 ppm | -1.22 ppm |
| Code 011 | -1.47 ppm | -0.23 ppm | +1.24 ppm |
| Code 111 | +10.1 ppm | +14.2 ppm | +20.2 ppm |
| Loss that the macro adds with EN low | 2.0 kOhm | 2.6 kOhm | 4.6 kOhm |
| Pushing by VDDA, code 011 | +10.2 ppm/V | +13.1 ppm/V | +8.9 ppm/V |
| Pushing by VDDH, code 011 | -3.0 ppm/V | -3.1 ppm/V | -3.2 ppm/V |

In duty-cycled mode the clock runs with EN low for the OFF share of the time, so its average moves against continuous mode by minus the OFF share times the offset. With the model's ON share of 27.3% at typical (duty_cycled bench), code 011 gives +1.1 ppm at typical, and within 0.9 ppm at the other corners, with the benches' bias of about 2.1 nA. In the time domain, the whole circuit near 45 mV on XI reads -2.83, -1.71 and -0.43 ppm (crystal periods with EN high and low, `reenable_periods` outside CI, commit c0fd0e0), which would give +2.1 ppm at typical. At code 111 the offset stays 10 to 20 ppm, because the compensation grows with the number of legs while the transconductance's own part grows with its square.

## Clock-stop detector

The detector (`cells/clock_watch.sp`, on VDDH) raises STALL when CLK has had no rising edge for about 0.6 ms, and the state machine then forces EN high and measures afresh once CLK returns. It is built and benched on its own and is not yet part of the macro (README, State machine). Figures from its bench (`signoff sim signoff/buntick.toml clock_watch`, commit 3871a02, 2026-12-24, schematic):

| | typical | slow_cold | fast_hot | Limit (the project's own) |
|---|---|---|---|---|
| Trip, last CLK rise to STALL high | 0.643 ms | 0.607 ms | 0.576 ms | 0.3 to 1.5 ms |
| Release, first CLK edge to STALL low | 22 ns | 58 ns | 12 ns | at most 30 us |
| False trips with CLK running | 0 | 0 | 0 | 0 |
| Supply power | 0.243 nW | 0.206 nW | 0.367 nW | at most 0.3 nW at typical |

## Operation

After RESET_N rises, the macro runs in continuous mode (MODE = 0): EN stays high, the comparators are off and CLK follows the crystal. With MODE = 1 the state machine enables the comparators, waits for the upper one, then counts the cycles of decay between the two thresholds with the amplifier off (ND) and of growth with it on (NG). It then alternates OFF for ND cycles and ON for NG + NG/16 cycles. Every OFF ends with a check that the lower comparator still fires, and every 64th period is measured afresh, so a change of temperature cannot let the amplitude run away downwards. A count under 64, MODE = 0 or a reset keeps the amplifier on. Every state has an exit:

| State | EN | CMP_EN | Leaves when |
|---|---|---|---|
| IDLE | 1 | 0 | at once, to START (held here by reset or MODE = 0) |
| START | 1 | 1 | CMP_HI is seen, to DECAY; no CMP_HI within 65,536 cycles, to RETRY |
| DECAY | 0 | 1 | a cycle comes without CMP_LO, to GROW |
| GROW | 1 | 1 | CMP_HI is seen, to OFF, or to HOLD if ND or NG is under 64; no CMP_HI within 16,384 cycles, to RETRY |
| OFF | 0 | 1 in its last 64 cycles | ND cycles have passed, to ON; to START if CMP_LO was not seen in the last 16 cycles |
| ON | 1 | 0 | NG + NG/16 cycles have passed, to OFF; every 64th time to START |
| HOLD, RETRY | 1 | 0 | 262,144 cycles have passed, to START |

Comparator events are ignored for 34 cycles (1.04 ms) after CMP_EN rises. The comparators' input wells sit on VDDH, so their thresholds hardly depend on how long CMP_EN was low: the offset that the rise leaves between each comparator's inputs, referred to XI, is within 1 mV of zero from 0.4 ms after the rise at every corner (hand runs without a signal), and a threshold measured right after the blanking lies 0.25 to 1.0 mV below the one with CMP_EN held high (trip_enable, table above).

The VDDA ratio is set by the crystal and the amplifier, not by the state machine: the ON share is about ESR/|Rneg| at the thresholds, plus the sixteenth. A crystal of higher ESR or a lower leg code raises it.

## Curves

The curves come from the runs of `make datasheet-runs` named under each plot, made on the circuits of commit 214b592, before the sign-off run above. Since then the comparators' input wells moved to VDDH and their output chain grew, and the state machine's blanking shrank to 34 cycles, so the trip difference and the duty-cycled curves show the earlier comparators and logic; they were not run again for this edition. The clock duty curve was run again after the clock buffer's bias was revised. The comparators' inputs load XI, so the negative resistance and start-up curves moved too, by about 2 to 3% in the table above (-148.7 to -145.4 kOhm and 83.5 to 86.0 ms at typical). `doc/plots.py` (`make datasheet-plots`) draws them from the files in `doc/data/`, which `runs/datasheet.sh` extracts from the runs.

The negative resistance scales almost linearly with the leg code, about -50 kOhm a leg unit. Code 000 leaves only the keeper, which cannot sustain the crystal, and code 001 gives about -42 to -53 kOhm, too little against the specification's -75 kOhm but enough to hold a crystal of 30 kOhm ESR.

![Negative resistance against code](rneg_codes.png)

From 1 mV on XI the crystal grows with a time constant of about 0.11 s. The clock buffer gives full-swing edges from 0.4 to 2 mV of XI amplitude, so the first CLK edge comes within about 0.1 s, and the amplitude reaches 90% of its working value after about 1.2 s.

![Start-up envelope](startup.png)

In duty-cycled mode VDDA draws the amplifier's running current only during GROW and ON, and the keeper's current otherwise. The measurement after MODE rises takes about 0.9 s from the working amplitude, and each OFF and ON period then lasts about 0.21 s.

![VDDA current in duty-cycled mode](duty_cycled.png)

The clock duty stays between 46.9 and 51.1% from 20 mV to the working amplitude at typical and slow_cold, and between 47.2 and 48.0% from 100 mV up at fast_hot, where it falls to 44.9% at 40 mV and 41.8% at 20 mV. At each amplitude XI's mean is raised by what amp_core gives there, from about 2 mV at 20 mV to 142, 88 and 167 mV at the working amplitudes of 207, 143 and 243 mV. The curve comes from `sh runs/datasheet.sh clock_duty` (run datasheet-duty_amplitude, commit 2c255d6, 2026-12-24): at each corner it drives the extracted amp_core with a sine stepped through the amplitudes and a servo on XI's mean, as the model's large-signal fit does, and then runs the clock_duty bench at each amplitude with that mean, on the schematic buffer and level shifter.

![Clock duty against XI amplitude](clock_duty.png)

The trip difference of the two comparators, untrimmed, over 30 mismatch samples at each corner:

![Trip difference samples](trip.png)

## Layout

The amplifier core is drawn in Magic from the kit's device generators (about 92,900 um²) and simulated from its extraction in every row that names it. Every part of its Activ lies within 20 um of a substrate or well tie (latch-up rules LU.a and LU.b). The comparators, the clock buffer and the level shifter are simulated from their schematics with estimated wire loads.

![amp_core layout](amp_core_layout.png)

## Noise

No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in a transient run, so the clock's jitter could only be estimated from a `.noise` run of the buffer at its operating point, and that estimate has not been made.

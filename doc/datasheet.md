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
| IBIAS | | 2 nA | |
| Crystal | 32.768 kHz, ESR 30 kOhm, Cm 3.5 fF, C0 1.5 pF, 6 pF from each pin to VSS | | |

The three corners below are the specification's: typical (tt, 0.55 V, 1.2 V, 27 C), slow_cold (ss, 0.50 V, 1.08 V, 0 C, passives at their highest resistance) and fast_hot (ff, 0.60 V, 1.32 V, 70 C, passives at their lowest).

## Electrical characteristics

RUN_SENTENCE

ELECTRICAL_TABLE

## Operation

After RESET_N rises, the macro runs in continuous mode (MODE = 0): EN stays high, the comparators are off and CLK follows the crystal. With MODE = 1 the state machine enables the comparators, waits for the upper one, then counts the cycles of decay between the two thresholds with the amplifier off (ND) and of growth with it on (NG). It then alternates OFF for ND cycles and ON for NG + NG/16 cycles. Every OFF ends with a check that the lower comparator still fires, and every 64th period is measured afresh, so a change of temperature cannot let the amplitude run away downwards. A count under 64, MODE = 0 or a reset keeps the amplifier on.

The VDDA ratio is set by the crystal and the amplifier, not by the state machine: the ON share is about ESR/|Rneg| at the thresholds, plus the sixteenth. A crystal of higher ESR or a lower leg code raises it.

## Curves

CURVES

## Layout

The amplifier core is drawn in Magic from the kit's device generators (40,096 um²) and simulated from its extraction in every row that names it. The comparators, the clock buffer and the level shifter are simulated from their schematics with estimated wire loads.

![amp_core layout](amp_core_layout.png)

## Noise

No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in a transient run, so the clock's jitter could only be estimated from a `.noise` run of the buffer at its operating point, and that estimate has not been made.

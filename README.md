# buntick

buntick is a duty-cycled 32.768 kHz crystal-oscillator macro for the always-on real-time-clock domain of a power-management chip, in IHP SG13G2. A subthreshold push-pull amplifier keeps the crystal oscillating from a 0.55 V rail. Two amplitude comparators and a small state machine measure how many crystal cycles the oscillation takes to decay between two amplitudes with the amplifier off and to grow back with it on, and then switch the amplifier on and off in that ratio. A self-biased squaring buffer and a Wilson level shifter deliver the clock as a 1.2 V square wave.

```
             crystal (off chip)
         XI o----[ Rm Lm Cm ]----o XO        6 pF from each pin to VSS, 1.5 pF shunt
          |   |                  |
          |   +--| amp_core |----+   VDDA   CODE[2:0], EN, SETTLE, IBIAS
          +--C--| comparator_lo (40 mV) |--> CMP_LO   VDDH, CMP_EN, SETTLE
          +--C--| comparator_hi (60 mV) |--> CMP_HI
          +--C--| clock_buffer |--| level_shifter |--> CLK (1.2 V)
                     VDDL              VDDL / VDDH
   CLK, CMP_LO, CMP_HI, MODE, RESET_N --> duty_cycle_fsm (VDDD) --> EN, CMP_EN, SETTLE
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run signoff/buntick.toml` at the three corners of the locked limits: typical (tt, 0.55 V, 1.2 V, 27 C), slow_cold (ss, 0.50 V, 1.08 V, 0 C) and fast_hot (ff, 0.60 V, 1.32 V, 70 C). The run's last line is SIGNOFF OPEN, because the rows in `signoff/pending` are not built yet.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Negative resistance, code 011, comparator and buffer inputs on XI | at most -75 kOhm | -159.1 kOhm | -194.5 kOhm | -132.4 kOhm | rneg |
| Continuous power, VDDA, VDDL, VDDH and IBIAS, logic excluded | at most 40 nW | 17.4 nW | | | oscillator |
| CLK frequency | 32735.2 to 32800.8 Hz (typical), 32440 to 33096 Hz | 32776.2 Hz | 32774.7 Hz | 32775.5 Hz | oscillator |
| Motional current growth, 4 to 10 ms | above 0% | 4.2% | 4.4% | 3.8% | oscillator |
| CLK duty, 40 mV peak on XI | 40 to 60% | 49.0% | 47.5% | 50.9% | clock_duty |
| Comparator trip difference, mean and 3 sigma of 30 samples | 5 to 35 mV | 12.0 to 26.4 mV | 9.5 to 23.3 mV | 14.0 to 28.4 mV | trip |
| First CLK edge from power-up | at most 100 ms | 0.116 ms | 0.119 ms | 0.116 ms | buffer_startup |
| State machine outputs unknown after reset | 0 | 0 | | | logic |

The whole-circuit rows come from a 10 ms run started at 80 nA of motional current (about 45 mV on XI) with the state machine in continuous mode through d_cosim. The model rows (duty-cycled power, start-up time, model agreement), the stability and amplifier start-up rows, the logic bench around the model and the flow's slack and routing are not built yet and stand in `signoff/pending`.

## Design choices

SG13G2 has no low-threshold MOS, so the amplifier runs from 0.5 to 0.6 V on long-channel `sg13_lv` devices, where 0.55 V leaves room for one PMOS in weak inversion above an NMOS and its current sink. The comparators, the clock output and the state machine run from 1.08 to 1.32 V. VDDA feeds the amplifier alone, on its own pin, so its power can be measured and duty-cycled by itself. The temperature range is 0 to 70 C.

Drive is set by a 2 nA bias current into IBIAS and a 3-bit binary leg code on CODE[2:0]. One leg unit carries 3 nA, so the default code 011 gives 9 nA, which puts the negative resistance between -132 and -194 kOhm over the corners (table above) against a 30 kOhm crystal. The code is on pins so that a board can trade power for margin on a slower crystal, and a later revision can search it on chip at start-up.

## Pins

| Pin | Range | Use |
|---|---|---|
| VDDA | 0.50 to 0.60 V | Amplifier |
| VDDL | equal to VDDA | Clock buffer and the low side of the level shifter |
| VDDH | 1.08 to 1.32 V | Comparators, level-shifter output, CLK driver, leg logic |
| VDDD | equal to VDDH | State machine |
| VSS | 0 V | Ground and substrate |
| XI, XO | analog | Crystal pins, XI is the amplifier input |
| IBIAS | 2 nA into the pin | Bias reference |
| CODE[2:0] | VDDH logic | Leg code, default 011 |
| MODE | VDDH logic | 0 continuous, 1 duty-cycled |
| RESET_N | VDDH logic | Asynchronous reset, continuous operation with SETTLE high |
| CLK | 0 to VDDH | Clock output, 20 fF load |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the top level `buntick.sp` |
| `rtl/` | The state machine in SystemVerilog |
| `benches/` | ngspice testbenches, the crystal model and the state machine's d_cosim wrapper |
| `tests/` | The state machine's Icarus testbenches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and design notes |

## Running

The project needs ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

The main job, the whole circuit on transistors at the typical corner:

    make oscillator

The tests, which build the state machine, run its Icarus testbenches and then `signoff run` on every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing and runs both steps.

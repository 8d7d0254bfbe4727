# Design notes

Failures met while building buntick, each with its cause and the fix that went in. Figures are from the schematic unless a note says otherwise.

## Amplifier

**Junction areas given in square microns.** The first amp_core netlist wrote `as=0.28u`, which ngspice reads as 0.28e-6 m², so every source and drain carried about 150 pF of junction. The SETTLE switch across XO and XI then looked like 160 pF between the crystal pins and the rneg bench read +26 Ohm. Areas are now written in `p` (square microns as 1e-12 m²), and perimeters stay in `u`.

**Gate leakage on XI against a diode-connected pseudo-resistor.** A pair of back-to-back PMOS at VGS = 0 is tens of GOhm at 27 C and spans about two decades over the corners. About 2 pA of gate current from the PMOS gain devices pulled XI 60 to 200 mV above XO, so XO sat near SN and the NMOS gain devices had under 1 UT of VDS. The feedback pseudo-resistor is now a tracking one: a PMOS diode hung from XO carries 0.3 nA from a sink unit, and five series copies of it at the same VSG conduct like UT over I/5. That is about 0.4 GOhm at every corner, which costs about 3 kOhm of Rneg and holds XO within 25 mV of XI at slow_cold (rneg bench, `signoff sim signoff/buntick.toml rneg`).

**GIDL from a PMOS SETTLE switch on NG.** A minimum-length PMOS switch with its gate at 1.2 V and its drain at NG (0.1 V) injected enough band-to-band current to hold NG near 0.35 V, so the NMOS gain devices were overdriven and XO fell to SN. The NG switch is now an NMOS driven by SETTLE. NG needs only about 60 MOhm to VSS at the crystal frequency (the coupling corner), so an NMOS pseudo-resistor at VGS = 0 replaces the planned GOhm device there.

**PMOS leg switch in the drain starved the leg at slow_cold.** With its gate at 0 V and its source at XO (about 0.2 V at ss, 0.50 V, 0 C) the switch was deep in weak inversion, so code 011 drew 2.5 nA and Rneg was positive. The PMOS switches now sit between VDDA and the gain devices' sources, where the gate sees all of VDDA. The NMOS switches stay in the drains, as the plan has them, to keep SN undisturbed.

**PMOS VSG too large for 0.50 V at slow_cold.** At W/L 0.4 the PMOS needed about 0.36 V at 3 nA, which left no room under XO for the NMOS and the sink. The unit PMOS is now W/L 1.6 (4 um by 2.5 um, 10 um² of gate), which keeps VSD at 4.6 UT at fast_hot and gives -169 to -177 kOhm at the three corners (rneg bench, schematic, no comparator or buffer load yet).

## Benches

**Gear integration damps the crystal.** With `method=gear` and a 0.3 us step, the bare crystal model lost 12% of its motional current in 9 ms, against 2% from its own 30 kOhm. A 12 ms run of the amplifier and crystal then decayed to nothing. Transient benches with the crystal run with `method=trap`, which reproduces the physical decay within 0.1%.

**Amplifier output pushed to VDDA on a sudden start.** A crystal started at 40 mV makes the PMOS current rectify, and until XI's mean has risen (through the 0.4 GOhm feedback, about 3 ms) XO sits near 0.5 V. The oscillator bench therefore measures growth only from 4 ms on.

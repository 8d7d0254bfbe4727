* clock_watch: clock-stop detector on VDDH, STALL high after about 0.6 ms without a CLK edge
.subckt clock_watch CLK STALL SETTLE NBIAS VDDH VSS

* CLK inverter
xcip clkb CLK VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide, under 1 fF on CLK
xcin clkb CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum thick oxide

* timing capacitors
* TA is recharged while CLK is high and TB while it is low, and the other one runs down
* into the sink meanwhile. Half a period takes about 13 mV off it, so only a clock that
* stays at one level for the trip time brings TA or TB down to the NAND's threshold.
xpa TA clkb VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, recharges 0.1 pF within a CLK edge
xna TA clkb SINK VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, thick oxide leaks well under the sink's current
xpb TB CLK VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpa
xnb TB CLK SINK VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xna
xca TA VSS cap_cmim w=8.5u l=8.5u $ 108 fF, 0.6 ms from VDDH to half of it at the sink's 90 pA
xcb TB VSS cap_cmim w=8.5u l=8.5u $ as xca

* sink
* Twelve of amp_core's 0.5 by 20 um sink units in series on NBIAS give about 90 pA, which
* sets both the trip time and the detector's supply current (0.1 nW at 1.2 V).
xsk1 STK NBIAS SK1 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk2 SK1 NBIAS SK2 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk3 SK2 NBIAS SK3 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk4 SK3 NBIAS SK4 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk5 SK4 NBIAS SK5 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk6 SK5 NBIAS SK6 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk7 SK6 NBIAS SK7 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk8 SK7 NBIAS SK8 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk9 SK8 NBIAS SK9 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk10 SK9 NBIAS SK10 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk11 SK10 NBIAS SK11 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit
xsk12 SK11 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sink unit

* stall hold
* Once STALL is decided, SINK is cleared to VSS and the stack is fed from VDDH instead, so
* the stack never sits at zero current with its drain on a drained capacitor. In that state
* every bench with a still CLK (rneg, stability, amp_startup) stopped with "timestep too
* small" on the 17 MOhm NBIAS. The clear also gives the trip hysteresis. The switch and
* the feed take G4, the end of the chain, so that the clear acts first.
* G4's pull-down is long, so that G4 lets go of the switch only once G3 has risen far
* enough for the clear to win. With a minimum inverter there the switch closed first at
* fast_hot and 1.08 V, and TB stopped at the NAND's threshold without a trip.
xsw SINK G4 STK VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, passes the sink while CLK runs
xkp STK G4 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, feeds the stack after a trip
xclr SINK G3 VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so that the first edge after a stop takes little off the other capacitor

* NAND of TA and TB, high once either has run down
xgp1 G1 TA VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, its input ramps slowly only once, at a trip
xgp2 G1 TB VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xgn1 G1 TA GM VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xgn2 GM TB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* inverters that square G1's slow edge
xi1p G2 G1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xi1n G2 G1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xi2p G3 G2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xi2n G3 G2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xi3p G4 G3 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xi3n G4 G3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, see the stall hold

* output, a NOR of G4 and SETTLE
* SETTLE holds STALL low while the macro is in reset, when the state machine keeps the
* amplifier on by itself.
xop1 STALL G4 OM VDDH sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS width, two in series
xop2 OM SETTLE VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xop1
xon1 STALL G4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xon2 STALL SETTLE VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* estimated wire loads
cw_sink SINK VSS 2f
cw_clkb clkb VSS 1f
.ends clock_watch

* comparator_lo: amplitude comparator on VDDH. OUT pulses high once in each crystal cycle whose XI peak
* exceeds XI's mean by about 40 mV (42 mV in the trip bench at 27 C). A PMOS-input five-transistor OTA
* (10 nA tail) with the threshold built into its pair: XI side 9 units, reference side 4, so it
* balances at n*UT*ln(9/4) (n = 1.55 for these thick-oxide units) over the coupling ratio (0.96).
* Then a current-starved stage and the output inverters. CMP_EN low: OUT low, leakage only.
* The input units are thick-oxide (sg13_hv_pmos): thin-oxide gates leak 0.3 to 3 pA each into the GOhm
* input node, which moved the two inputs apart by several mV (more at slow_cold) and by a different
* amount on each side. At 4.5 mV.um a 15 um2 unit has sigma Vt 1.2 mV (0.9 mV for the planned 6 um2
* thin-oxide one); the pair's share of the trip mismatch stays well under the NMOS loads'.
.subckt comparator_lo XI OUT CMP_EN SETTLE NBIAS VDDH VSS

* AC coupling and bias: both input nodes sit at VB through matched pseudo-resistors. VB is NBIAS
* through a third pseudo-resistor and held by CVB, so XG's 32 kHz current through its pseudo-resistor
* (up to 1 nA at fast_hot) stays off NBIAS, which feeds the amplifier too.
xcc XG XI cap_cmim w=36u l=36u $ coupling 2.0 pF: against the small thick-oxide gate load the ratio is about 0.96; bottom plate on XI
xcr RG VSS cap_cmim w=36u l=36u $ equal cap on the reference input: both inputs have the same R*C
xcvb VB VSS cap_cmim w=26u l=26u $ holds VB: XG's ripple through its pseudo-resistor moves VB by a few percent of it at fast_hot, and RG by about 0.2%
xprx1 XG PMX PMX PMX sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ pseudo-resistor, XI side: two PMOS with gate=source=well at the middle, symmetric so a 60 mV swing is not rectified; W/L 12/1 gives R*C near 5 ms at 27 C, 12 um2 keeps R mismatch near 2%
xprx2 VB PMX PMX PMX sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ second half of the XI side pseudo-resistor
xprr1 RG PMR PMR PMR sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ pseudo-resistor, reference side: two PMOS with gate=source=well at the middle, symmetric so a 60 mV swing is not rectified; W/L 12/1 gives R*C near 5 ms at 27 C, 12 um2 keeps R mismatch near 2%
xprr2 VB PMR PMR PMR sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ second half of the reference side pseudo-resistor
xprb1 NBIAS PMB PMB PMB sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ pseudo-resistor, NBIAS to VB: two PMOS with gate=source=well at the middle, symmetric so a 60 mV swing is not rectified; W/L 12/1 gives R*C near 5 ms at 27 C, 12 um2 keeps R mismatch near 2%
xprb2 VB PMB PMB PMB sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ second half of the NBIAS to VB pseudo-resistor
xswx XG SETTLE VB VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ SETTLE short across the XI-side pseudo-resistor; thick oxide and L 2: fA when off even as XG swings below VSS (NBIAS is 46 mV at fast_hot), where a thin-oxide switch rectified 14 mV
xswr RG SETTLE VB VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same switch on the reference side (matched leakage and charge injection)
xswb NBIAS SETTLE VB VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same switch across the NBIAS to VB pseudo-resistor

* Input pair: thick-oxide PMOS units W/L 3/5 (15 um2, sigma Vt 1.16 mV), separate instances,
* in one n-well tied to TAIL (no body effect: keeps TAIL low enough for VDDH = 1.08 V at slow_cold)
xinx1 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 1 of 9; thick oxide: no gate leakage into the GOhm input node
xinx2 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 2 of 9; thick oxide: no gate leakage into the GOhm input node
xinx3 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 3 of 9; thick oxide: no gate leakage into the GOhm input node
xinx4 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 4 of 9; thick oxide: no gate leakage into the GOhm input node
xinx5 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 5 of 9; thick oxide: no gate leakage into the GOhm input node
xinx6 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 6 of 9; thick oxide: no gate leakage into the GOhm input node
xinx7 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 7 of 9; thick oxide: no gate leakage into the GOhm input node
xinx8 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 8 of 9; thick oxide: no gate leakage into the GOhm input node
xinx9 DX XG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 9 of 9; thick oxide: no gate leakage into the GOhm input node
xinr1 N1 RG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 1 of 4
xinr2 N1 RG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 2 of 4
xinr3 N1 RG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 3 of 4
xinr4 N1 RG TAIL TAIL sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 4 of 4

* NMOS mirror load, diode on the XI side, output N1 on the reference side
xldx DX DX VSS VSS sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load diode, 40 um2 (sigma Vt 0.6 mV): the largest term of the trip mismatch; larger loads slow the DX pole, which raised both trips by 20% at 96 um2
xldr N1 DX VSS VSS sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load output, equal to the diode

* Bias: one 2 nA copy of the amp_core reference feeds a PMOS diode; tail 5 units, stage 2 one unit
xren PB CMP_EN RD VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CMP_EN switch in the reference branch: minimum, drain side, no drop at 2 nA
xrtop RD NBIAS RM VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of amp_core xref_top (same W/L, so the copy carries IBIAS)
xrbot1 RM NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of amp_core xref_bot1
xrbot2 RM NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of amp_core xref_bot2
xpd PB PB VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PMOS mirror diode, 2 nA; long so VDDH changes move the mirror little
xtail1 TAIL PB VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail unit 1 of 5 (10 nA)
xtail2 TAIL PB VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail unit 2 of 5 (10 nA)
xtail3 TAIL PB VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail unit 3 of 5 (10 nA)
xtail4 TAIL PB VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail unit 4 of 5 (10 nA)
xtail5 TAIL PB VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail unit 5 of 5 (10 nA)
xpbu PB CMP_EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CMP_EN low pulls PB to VDDH: tail and stage 2 off; L 0.5 keeps its off leakage well below 2 nA at fast_hot

* Stage 2: current-starved inverter. N1 swings from VSS to TAIL, so only the NMOS takes N1;
* the PMOS side is one 2 nA mirror unit
xs2p N2 PB VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starving PMOS, one mirror unit (2 nA)
xs2n N2 N1 S2 VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input NMOS at 1/4 of the load W/L: off (under 1/4 of the 2 nA) while N1 rests 0.5 UT above VSS at fast_hot, and trips just above DX, the pair's balance point
xs2en S2 CMP_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CMP_EN switch: opens stage 2 when disabled
xs2u N2 CMP_EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CMP_EN low holds N2 at VDDH, so OUT is low

* Output chain: N2 moves at nA, so inverter 1 is starved (a few hundred nA) to keep its crossover
* charge small; inverters 2 and 3 are minimum size and give OUT edges of about 2 ns
xi1s I1 VSS VDDH VDDH sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starves inverter 1 at about 0.3 uA (L 10, gate at VSS): its crossover while N2 passes is under 0.1 pC
xi1p X1 N2 I1 VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter 1, N2 to X1
xi1n X1 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter 1 NMOS
xi2p X2 X1 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 2, X1 to X2 (unstarved: a starved one here made 2 runs in 150 stop with 'timestep too small')
xi2n X2 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 2 NMOS
xo1n OUT X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum output inverter, X2 to OUT
xo1p OUT X2 VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum output inverter PMOS
* No hysteresis loop. Every form tried (a feedback cap on N2, a switched 2 nA pull-up on N2, a 2.3 fF cap
* from X1 to XG or from X2 to RG, a slowed copy of X1 through nA-starved inverters) made ngspice stop with
* 'timestep too small' in 0.4% to 90% of the runs. Without one, no run in 196 stopped. Each half cycle
* moves N1 and N2 one way only, and the output chain turns each crossing into one full-swing pulse with
* edges of about 2 ns; the state machine's catch flags count a cycle once (F8).
.ends comparator_lo

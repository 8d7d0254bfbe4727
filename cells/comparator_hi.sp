* comparator_hi: amplitude comparator on VDDH. OUT pulses high once in each crystal cycle whose XI peak
* exceeds XI's mean by about 60 mV (66 mV in the trip bench at 27 C). A PMOS-input five-transistor OTA
* (10 nA tail) with the threshold built into its pair: XI side 13 units, reference side 4, so it
* balances at n*UT*ln(13/4) (n = 1.55 for these thick-oxide units) over the coupling ratio (about 0.9).
* Then a current-starved stage and the output inverters. CMP_EN low: OUT low, leakage only.
* The input units are thick-oxide (sg13_hv_pmos): thin-oxide gates leak 0.3 to 3 pA each into the GOhm
* input node, which moved the two inputs apart by several mV (more at slow_cold) and by a different
* amount on each side. At 4.5 mV.um a 15 um2 unit has sigma Vt 1.2 mV (0.9 mV for the planned 6 um2
* thin-oxide one); the pair's share of the trip mismatch stays well under the NMOS loads'.
.subckt comparator_hi XI OUT CMP_EN SETTLE NBIAS VDDH VSS

* AC coupling
xcc XG XI cap_cmim w=36u l=36u $ coupling 2.0 pF: against the thick-oxide gates and the divider on MX the ratio is about 0.9; bottom plate on XI
xcr RG VSS cap_cmim w=36u l=36u $ equal cap on the reference input: both inputs have the same R*C

* Input bias VB: a current into a stack of pseudo-resistor units
* VB settles at the VSG that makes each unit carry IV/12. Both pseudo-resistors run
* at that same VSG, so each is 2*UT/(IV/12), near 1.5 GOhm, at every corner.
xvt PV NBIAS PVM VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ IV, a copy of amp_core's reference at 1/8 of its width: top device, as xref_top
xvb PVM NBIAS VSS VSS sg13_lv_nmos w=0.25u l=40u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ bottom device, as xref_bot1 and xref_bot2 together; the top one holds its VDS near the reference's; IV is 0.31 to 0.80 nA over the corners
xvp PV PV VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror diode; never switched, so XG keeps following XI's mean while CMP_EN is low
xvm VB PV VDDH VDDH sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ IV into VB, 1:1
xvd1 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 1 of 12, the pseudo-resistor unit: a small gate, so little gate current
xvd2 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 2 of 12
xvd3 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 3 of 12
xvd4 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 4 of 12
xvd5 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 5 of 12
xvd6 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 6 of 12
xvd7 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 7 of 12
xvd8 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 8 of 12
xvd9 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 9 of 12
xvd10 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 10 of 12
xvd11 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 11 of 12
xvd12 VSS VSS VB VB sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ VB stack unit 12 of 12
xcvb VB VSS cap_cmim w=26u l=26u $ 1 pF on VB against the ripple that XG passes through its pseudo-resistor

* Pseudo-resistors from VB to XG and RG
* Each is two units in series with both wells on the middle node. On the XI side
* the gates are coupled to the middle by a MIM, so gate and well move with it, the
* pair conducts alike either way. At 32 kHz MX is set by a capacitive divider, so each
* unit sees half the swing and their rectification cancels. With the gates held at VSS
* a 60 mV swing pulled XG 20 mV below RG, and without the divider 16 mV. The gates
* rest at VSS, so every unit sees VSG = VB.
xprx1 XG GX MX MX sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ XI side, unit on XG; same as the VB stack unit
xprx2 VB GX MX MX sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ XI side, unit on VB
xcgx GX MX cap_cmim w=18u l=18u $ 0.5 pF, far above the gate's own capacitance, so GX follows MX
xcxm XG MX cap_cmim w=10.7u l=10.7u $ 0.17 pF: with xcvm it holds MX halfway between XG and VB at 32 kHz, which the GOhm units cannot do against MX's own capacitance; 20 fF above xcvm to balance that load
xcvm VB MX cap_cmim w=10u l=10u $ 0.15 pF, the other half of the divider
xprr1 RG VSS MR MR sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ reference side, unit on RG; RG does not swing, so its gates sit on VSS
xprr2 VB VSS MR MR sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ reference side, unit on VB

* GX to VSS
* With leakage alone as its DC path, the units' gate current would lift GX towards MX
* within a second. Six minimum sink devices from NBIAS in series hold it at VSS with a
* resistance that tracks the bias current, high enough that GX still carries 94% of
* MX's swing at 32 kHz.
xrg1 GX NBIAS RGX1 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ GX bias, device 1 of 6 in series; L 40 keeps the chain's shunt on GX small
xrg2 RGX1 NBIAS RGX2 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ GX bias, device 2 of 6 in series
xrg3 RGX2 NBIAS RGX3 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ GX bias, device 3 of 6 in series
xrg4 RGX3 NBIAS RGX4 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ GX bias, device 4 of 6 in series
xrg5 RGX4 NBIAS RGX5 VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ GX bias, device 5 of 6 in series
xrg6 RGX5 NBIAS VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ GX bias, device 6 of 6 in series

* SETTLE switches, thick oxide: fA when off even as XG swings below VSS at fast_hot
xswx XG SETTLE VB VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shorts the XI-side pseudo-resistor at power-up
xswr RG SETTLE VB VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same on the reference side (matched leakage and charge injection)

* Input pair: thick-oxide PMOS units W/L 3/5 (15 um2, sigma Vt 1.16 mV), separate instances,
* in one n-well on VDDH. A well on TAIL rose with TAIL at every CMP_EN edge and its gate capacitance
* kicked XG further than RG, which took milliseconds to decay. The body effect lifts TAIL to 0.94 V at slow_cold.
xinx1 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 1 of 13; thick oxide: no gate leakage into the GOhm input node
xinx2 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 2 of 13; thick oxide: no gate leakage into the GOhm input node
xinx3 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 3 of 13; thick oxide: no gate leakage into the GOhm input node
xinx4 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 4 of 13; thick oxide: no gate leakage into the GOhm input node
xinx5 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 5 of 13; thick oxide: no gate leakage into the GOhm input node
xinx6 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 6 of 13; thick oxide: no gate leakage into the GOhm input node
xinx7 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 7 of 13; thick oxide: no gate leakage into the GOhm input node
xinx8 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 8 of 13; thick oxide: no gate leakage into the GOhm input node
xinx9 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 9 of 13; thick oxide: no gate leakage into the GOhm input node
xinx10 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 10 of 13; thick oxide: no gate leakage into the GOhm input node
xinx11 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 11 of 13; thick oxide: no gate leakage into the GOhm input node
xinx12 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 12 of 13; thick oxide: no gate leakage into the GOhm input node
xinx13 DX XG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XI-side unit 13 of 13; thick oxide: no gate leakage into the GOhm input node
xinr1 N1 RG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 1 of 4
xinr2 N1 RG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 2 of 4
xinr3 N1 RG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 3 of 4
xinr4 N1 RG TAIL VDDH sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference-side unit 4 of 4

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
* charge small; inverters 2 to 4 are minimum size and the output inverter is thick oxide. With three
* thin-oxide stages after inverter 1, OUT's edges were 3.6 to 10.7 ns while the amplitude grazed a
* threshold; with four they are 1.2 ns or less at every corner. OUT rests low, so the output PMOS is
* off nearly always: in thin oxide it leaked about 2 nA at fast_hot, in thick oxide a few pA. Thick
* oxide in inverters 2 to 4 as well made 1 to 2 in 90 trip samples stop with 'timestep too small'
xi1s I1 VSS VDDH VDDH sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starves inverter 1 at about 0.3 uA (L 10, gate at VSS): its crossover while N2 passes is under 0.1 pC
xi1p X1 N2 I1 VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter 1, N2 to X1
xi1n X1 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ inverter 1 NMOS
xi2p X2 X1 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 2, X1 to X2 (unstarved: a starved one here made 2 runs in 150 stop with 'timestep too small')
xi2n X2 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 2 NMOS
xi3p X3 X2 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 3: X2 still follows X1's slow ramp, so two more stages bring OUT's edges under 2.5 ns
xi3n X3 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 3 NMOS
xi4p X4 X3 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 4, X3 to X4
xi4n X4 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter 4 NMOS
xo1n OUT X4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output inverter, X4 to OUT, thick oxide (0.3/0.45 um): OUT rests low, so its PMOS is the chain's main off leakage
xo1p OUT X4 VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ output inverter PMOS, twice the NMOS width for even edges into the kit cell
* No hysteresis loop. Every form tried (a feedback cap on N2, a switched 2 nA pull-up on N2, a 2.3 fF cap
* from X1 to XG or from X2 to RG, a slowed copy of X1 through nA-starved inverters) made ngspice stop with
* 'timestep too small' in 0.4% to 90% of the runs. Without one, no run in 196 stopped. Each half cycle
* moves N1 and N2 one way only, and the output chain turns each crossing into one full-swing pulse, with
* edges of 1.2 ns or less at every corner while the amplitude grazes the threshold; the state machine's catch
* flags count a cycle once (F8).

* estimated well and wire loads
cw_mx MX VSS 5f
cw_mr MR VSS 5f
cw_gx GX VSS 2f
.ends comparator_hi

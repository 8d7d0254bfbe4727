* amp_core: subthreshold push-pull crystal amplifier, 3 binary legs and a keeper
.subckt amp_core XI XO NBIAS EN CODE2 CODE1 CODE0 SETTLE VDDA VDDH VSS

* bias reference, IBIAS (pin NBIAS) into a composite NMOS diode
* The top device is a copy of one gain NMOS at 2/3 of a unit's current and the
* bottom is two sink units, so SN in the legs sits at the same voltage as ref_mid.
xref_top NBIAS NBIAS ref_mid VSS sg13_lv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xref_bot1 ref_mid NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xref_bot2 ref_mid NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u

* NBIAS decoupling, 0.5 pF
* The buffer's second stage and the leg sinks hang on NBIAS, and their edges
* kick a 17 MOhm node. More than 0.5 pF delays NBIAS at power-up past the
* 100 us SETTLE pulse (2 nA charges 0.5 pF to 0.18 V in 45 us).
xcnb NBIAS VSS cap_cmim w=18.3u l=18.3u

* leg enables, EN and CODE on VDDH
* Thick-oxide devices: a thin-oxide NMOS at VGS = 0 leaks 0.3 nA (L 0.13) to 3 nA
* (L 0.5, reverse short-channel effect) from 1.32 V at fast_hot, a thick-oxide one 3 pA.
xnand2_p1 leg2_b EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand2_p2 leg2_b CODE2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand2_n1 leg2_b EN nand2_mid VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand2_n2 nand2_mid CODE2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xinv2_p leg2 leg2_b VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xinv2_n leg2 leg2_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

xnand1_p1 leg1_b EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand1_p2 leg1_b CODE1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand1_n1 leg1_b EN nand1_mid VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand1_n2 nand1_mid CODE1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xinv1_p leg1 leg1_b VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xinv1_n leg1 leg1_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

xnand0_p1 leg0_b EN VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand0_p2 leg0_b CODE0 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand0_n1 leg0_b EN nand0_mid VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnand0_n2 nand0_mid CODE0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xinv0_p leg0 leg0_b VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xinv0_n leg0 leg0_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u


* unit leg, 3 nA: PMOS w4 l2.5 (W/L 1.6, 10 um2) keeps VSD above 4 UT at fast_hot
* and XO near 0.2 V at slow_cold; NMOS w3 l2 is 1.5x the reference top; sink is 3 units.
* The PMOS switch sits in the source, where its gate sees the whole of VDDA. In
* the drain it saw only XO (0.2 V at slow_cold) and starved the leg.
* leg 0, one unit
xp0a XO XI p0a VDDA sg13_lv_pmos w=4u l=2.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xps0a p0a leg0_b VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xns0a XO leg0 n0a VSS sg13_lv_nmos w=1u l=0.13u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xn0a n0a NG SN VSS sg13_lv_nmos w=3u l=2u as=1.6p ad=1.6p ps=7.1u pd=7.1u
xss0 SN leg0 s0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xsk0a s0 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk0b s0 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk0c s0 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u

* leg 1, two units
xp1a XO XI p1 VDDA sg13_lv_pmos w=4u l=2.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xp1b XO XI p1 VDDA sg13_lv_pmos w=4u l=2.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xps1 p1 leg1_b VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=4.4p ad=4.4p ps=17.1u pd=17.1u
xns1 XO leg1 n1 VSS sg13_lv_nmos w=2u l=0.13u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xn1a n1 NG SN VSS sg13_lv_nmos w=3u l=2u as=1.6p ad=1.6p ps=7.1u pd=7.1u
xn1b n1 NG SN VSS sg13_lv_nmos w=3u l=2u as=1.6p ad=1.6p ps=7.1u pd=7.1u
xss1 SN leg1 s1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xsk1a s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk1b s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk1c s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk1d s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk1e s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk1f s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u

* leg 2, four units
xp2a XO XI p2 VDDA sg13_lv_pmos w=4u l=2.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xp2b XO XI p2 VDDA sg13_lv_pmos w=4u l=2.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xp2c XO XI p2 VDDA sg13_lv_pmos w=4u l=2.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xp2d XO XI p2 VDDA sg13_lv_pmos w=4u l=2.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xps2 p2 leg2_b VDDA VDDA sg13_lv_pmos w=16u l=0.13u as=8.8p ad=8.8p ps=33.1u pd=33.1u
xns2 XO leg2 n2 VSS sg13_lv_nmos w=4u l=0.13u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xn2a n2 NG SN VSS sg13_lv_nmos w=3u l=2u as=1.6p ad=1.6p ps=7.1u pd=7.1u
xn2b n2 NG SN VSS sg13_lv_nmos w=3u l=2u as=1.6p ad=1.6p ps=7.1u pd=7.1u
xn2c n2 NG SN VSS sg13_lv_nmos w=3u l=2u as=1.6p ad=1.6p ps=7.1u pd=7.1u
xn2d n2 NG SN VSS sg13_lv_nmos w=3u l=2u as=1.6p ad=1.6p ps=7.1u pd=7.1u
xss2 SN leg2 s2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xsk2a s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2b s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2c s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2d s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2e s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2f s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2g s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2h s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2i s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2j s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2k s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xsk2l s2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u

* keeper, 1/16 unit at the unit's current density, never switched
* It holds XO, NG and SN at their DC points while EN is low.
xpk XO XI VDDA VDDA sg13_lv_pmos w=0.5u l=5u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xnk XO NG SN VSS sg13_lv_nmos w=0.5u l=5.3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
* Its sink is five sink units in series (0.2 nA). A single narrow device drew 0.9 nA
* at fast_hot, where narrow-width effects lower its threshold against the reference.
xskk1 SN NBIAS kk1 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xskk2 kk1 NBIAS kk2 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xskk3 kk2 NBIAS kk3 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xskk4 kk3 NBIAS kk4 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xskk5 kk4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u

* SN bypass, 31 pF (28 units in the layout)
* SN's swing turns part of the NMOS transconductance into a quadrature current,
* which raises the crystal's frequency while EN is high. At 10 pF this and NG's
* high-pass (xrg) moved the clock by 6 to 10 ppm.
xcsn SN VSS cap_cmim w=144.64u l=144.64u

* NMOS gate coupling from XI, 2 pF against about 0.5 pF of gate
xcng XI NG cap_cmim w=36.5u l=36.5u

* DC feedback XO to XI, tracking pseudo-resistor
* xrfd is an NMOS diode sitting on XO and fed 0.33 nA from VDDH, and xrf1-5 are
* five of the same device in series at the same VGS, so near balance they
* conduct like n UT/(I/5), about 0.5 GOhm at every corner. Both 0.33 nA sinks are
* three sink units in series, which track the reference at every corner. A plain
* pair at VGS = 0 spans decades over the corners, and a PMOS diode hung below XO runs out of
* room at slow_cold, where XO sits near 0.2 V. xcrf carries XO's swing onto the
* gate, so the diode does not peak-detect the 80 mV of swing on XO. xrfk takes
* the diode's current back out of XO, which the 0.2 nA keeper could not absorb
* with the legs off.
xrfp rf_p rf_p VDDH VDDH sg13_lv_pmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfs1 rf_p NBIAS rfs1 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfs2 rfs1 NBIAS rfs2 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfs3 rfs2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfm rf_g rf_p VDDH VDDH sg13_lv_pmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfd rf_g rf_g XO VSS sg13_lv_nmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfk1 XO NBIAS rfk1 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfk2 rfk1 NBIAS rfk2 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrfk3 rfk2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xcrf rf_g XO cap_cmim w=18u l=18u
xrf1 rf_1 rf_g XO VSS sg13_lv_nmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrf2 rf_2 rf_g rf_1 VSS sg13_lv_nmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrf3 rf_3 rf_g rf_2 VSS sg13_lv_nmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrf4 rf_4 rf_g rf_3 VSS sg13_lv_nmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrf5 XI rf_g rf_4 VSS sg13_lv_nmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u

* NG bias from NBIAS, tracking pseudo-resistor
* xrg sits at the VGS of the diode xrgd, which carries 0.33 nA from the xrfp mirror,
* so it tracks over the corners. It is 100 um long, about 0.6 GOhm (1.6 ms with NG's
* 2.5 pF), because the high-pass it forms with xcng leads the NMOS drive in phase and
* pulls the crystal with EN high, by about 2 ppm at fast_hot at l = 12 um. A device at
* VGS = 0 was a TOhm at slow_cold, so NG kept for tens of milliseconds whatever NBIAS
* was when SETTLE fell, and the sinks sat at under one UT. xrgk1-3 take the diode's
* current back out of NBIAS as a diode of their own beside the reference.
xrgm rg_g rf_p VDDH VDDH sg13_lv_pmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrgd rg_g rg_g NBIAS VSS sg13_lv_nmos w=0.5u l=3u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrgk1 NBIAS NBIAS rgk1 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrgk2 rgk1 NBIAS rgk2 VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrgk3 rgk2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28p ad=0.28p ps=2.1u pd=2.1u
xrg NG rg_g NBIAS VSS sg13_lv_nmos w=0.5u l=100u as=0.28p ad=0.28p ps=2.1u pd=2.1u

* SETTLE switches across both pseudo-resistors
* xswg is thick oxide because a thin one leaks into NG at fast_hot, which lowers
* the pseudo-resistor's effective value (see xrg).
xswf XO SETTLE XI VSS sg13_lv_nmos w=0.3u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xswg NG SETTLE NBIAS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* pulling compensation, a MOS capacitor on XO per leg, gate on the leg's enable
* A running amplifier makes the crystal see less capacitance than a stopped one
* (its transconductance across the 1.5 pF shunt), so the clock ran 7 to 10 ppm fast
* with EN high. With a leg enabled, its thick-oxide channel is inverted to XO and
* adds about 120 fF per leg unit; with it off only overlap and junction remain, which
* are there in both states. 4.5 by 6 um per unit centres the offset at code 011 over
* the corners. Thick oxide, because a thin gate at VDDH leaked into XO and cut gm.
xcc0 XO leg0 XO VSS sg13_hv_nmos w=4.5u l=6u as=2.4p ad=2.4p ps=10.1u pd=10.1u
xcc1 XO leg1 XO VSS sg13_hv_nmos w=9u l=6u as=4.8p ad=4.8p ps=19.1u pd=19.1u
xcc2 XO leg2 XO VSS sg13_hv_nmos w=18u l=6u as=9.5p ad=9.5p ps=37.1u pd=37.1u
.ends amp_core

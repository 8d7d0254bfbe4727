* clock_buffer: self-biased AC-coupled squaring buffer from XI to a VDDL clock

* gain stages
.subckt clock_buffer_stages XI GP ST1 ST2 OUT NBIAS VDDL VSS

* input coupling
xcin XI GP cap_cmim w=13u l=13u $ 0.25 pF: 95% of XI reaches gp, small load on XI

* first stage, PMOS gain device on a sink at NBIAS
xp1 ST1 GP VDDL VDDL sg13_lv_pmos w=0.3u l=1.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ small gate against gate leakage into gp, VSG 0.19 V (6 UT) at fast_hot and 0.36 V at slow_cold
xn1 ST1 NBIAS VSS VSS sg13_lv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u $ 3.2 to 3.5 nA at every corner, VDS at least 0.14 V

* second stage, scaled replica of the first, so it trips near the DC level of st1
xp2 ST2 ST1 VDDL VDDL sg13_lv_pmos w=0.3u l=1.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ copy of xp1, a light load on st1
xn2 ST2 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=3u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ W/L of xn1, also limits the crossover current to about a nanoampere

* third stage to the VDDL rail
xp3 OUT ST2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ longer than minimum against crossover current on the slow st2 fall
xn3 OUT ST2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ longer than minimum against crossover current

* estimated wire loads
cw_gp GP VSS 2f
cw_st1 ST1 VSS 2f
cw_st2 ST2 VSS 2f
cw_out OUT VSS 2f
.ends clock_buffer_stages

* bias of gp
* Two current sources steered by st1 move gp. While st1 sits near VDDL, xup pushes a
* copy of the reference current into gp, and while st1 sits near VSS, xdn pulls an equal
* copy out, so gp settles where st1 spends equal time at each rail. Near the trip point
* both are cut off, which keeps the loop quiet without a signal on XI. Each source
* reaches gp through a switch on st2, which opens while st1 is at the other rail: at
* large amplitudes gp swings to within a few UT of a rail, and a source whose gp side
* passes its st1 side conducts backwards.
.subckt clock_buffer_bias GP ST1 ST2 NBIAS SETTLE VDDL VSS

* reference from NBIAS
xbn bp NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ one leg-sink unit, 1.4 to 1.8 nA over the corners
xbp bp bp VDDL VDDL sg13_lv_pmos w=2u l=1u as=1p ad=1p ps=4u pd=4u $ wide diode, so bp stays at least 0.2 V above VSS at slow_cold
xbm bd bp VDDL VDDL sg13_lv_pmos w=1.2u l=4u as=0.6p ad=0.6p ps=3.2u pd=3.2u $ about 0.2 nA, so gp follows XI's mean with a time constant of 0.1 ms at 40 mV and 0.25 ms at the working amplitude
xbd bd bd VSS VSS sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=4u pd=4u $ thick oxide, so bd stays above 0.2 V at fast_hot; long against DIBL, since xdn sees the whole swing of gp

* steered sources
xup u bp ST1 VDDL sg13_lv_pmos w=1.2u l=4.6u as=0.6p ad=0.6p ps=3.2u pd=3.2u $ source on st1, conducts only with st1 near VDDL; 15% longer than xbm, which raised the duty at the working amplitude by about 2%
xsu GP ST2 u VDDL sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=4u pd=4u $ thick oxide, because a thin-oxide switch leaks enough at VSG = 0 at fast_hot to let xup conduct backwards; wide enough to pass 0.2 nA at slow_cold
xdn d bd ST1 VSS sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=4u pd=4u $ copy of xbd, source on st1, conducts only with st1 near VSS
xsd GP ST2 d VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ minimum, its gate swings from rail to rail

* settle switch across the first stage
* The middle node is pulled to VDDL while SETTLE is low, so the switch on gp sees a
* negative VGS and does not leak into gp when st1 swings to ground.
xsa GP SETTLE sx VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ minimum length for the least leakage
xsb sx SETTLE ST1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ minimum length for the least leakage
xsx sx SETTLE VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ minimum, only holds sx against leakage

* estimated wire loads
cw_bp bp VSS 1f
cw_bd bd VSS 1f
cw_u u VSS 1f
cw_d d VSS 1f
.ends clock_buffer_bias

.subckt clock_buffer XI OUT NBIAS SETTLE VDDL VSS
xstages XI gp st1 st2 OUT NBIAS VDDL VSS clock_buffer_stages
xbias gp st1 st2 NBIAS SETTLE VDDL VSS clock_buffer_bias
.ends clock_buffer

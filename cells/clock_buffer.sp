* clock_buffer: self-biased AC-coupled squaring buffer from XI to a VDDL clock
.subckt clock_buffer XI OUT NBIAS SETTLE VDDL VSS

* input coupling
xcin XI gp cap_cmim w=13u l=13u $ 0.25 pF: 95% of XI reaches gp, small load on XI

* first stage, PMOS gain device on a sink at NBIAS
xp1 st1 gp VDDL VDDL sg13_lv_pmos w=0.3u l=1.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ small gate against gate leakage into gp, VSG 0.19 V (6 UT) at fast_hot and 0.36 V at slow_cold
xn1 st1 NBIAS VSS VSS sg13_lv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u $ 3.2 to 3.5 nA at every corner, VDS at least 0.14 V

* We bias gp through two back-to-back off PMOS with their wells on the shared middle, so
* the pair conducts the same leakage current either way and pulls st1 towards a 50% duty cycle.
xpr1 gp prm prm prm sg13_lv_pmos w=0.15u l=1u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ long for low leakage, 2 GOhm at fast_hot with the switch
xpr2 st1 prm prm prm sg13_lv_pmos w=0.15u l=1u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ mirror of xpr1, keeps the pair symmetric

* settle switch across the pseudo-resistor
* The middle node is pulled to VDDL while SETTLE is low, so the switch on gp sees a
* negative VGS and does not leak into gp when st1 swings to ground.
xsa gp SETTLE sx VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ minimum length for the least leakage
xsb sx SETTLE st1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ minimum length for the least leakage
xsx sx SETTLE VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ minimum, only holds sx against leakage

* second stage, scaled replica of the first, so it trips near the DC level of st1
xp2 st2 st1 VDDL VDDL sg13_lv_pmos w=0.3u l=1.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ copy of xp1, a light load on st1
xn2 st2 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=3u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ W/L of xn1, also limits the crossover current to about a nanoampere

* third stage to the VDDL rail
xp3 OUT st2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u $ longer than minimum against crossover current on the slow st2 fall
xn3 OUT st2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.1p ad=0.1p ps=1.6u pd=1.6u $ longer than minimum against crossover current

* estimated wire loads
cw_gp gp VSS 2f
cw_st1 st1 VSS 2f
cw_st2 st2 VSS 2f
cw_out OUT VSS 2f
.ends clock_buffer

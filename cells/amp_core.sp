* amp_core: subthreshold push-pull crystal amplifier (bias reference only so far)
.subckt amp_core XI XO NBIAS EN CODE2 CODE1 CODE0 SETTLE VDDA VDDH VSS

* bias reference, IBIAS (pin NBIAS) into a composite NMOS diode
xref_top NBIAS NBIAS ref_mid VSS sg13_lv_nmos w=4u l=4u as=2.2u ad=2.2u ps=9.1u pd=9.1u
xref_bot1 ref_mid NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28u ad=0.28u ps=2.1u pd=2.1u
xref_bot2 ref_mid NBIAS VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.28u ad=0.28u ps=2.1u pd=2.1u
.ends amp_core

* buntick: crystal oscillator macro, analog top level
.subckt buntick XI XO IBIAS CODE2 CODE1 CODE0 EN CMP_EN SETTLE CLK CMP_LO CMP_HI VDDA VDDL VDDH VSS

xamp XI XO IBIAS EN CODE2 CODE1 CODE0 SETTLE VDDA VDDH VSS amp_core
xcmp_lo XI CMP_LO CMP_EN SETTLE IBIAS VDDH VSS comparator_lo
xcmp_hi XI CMP_HI CMP_EN SETTLE IBIAS VDDH VSS comparator_hi
xbuf XI clk_low IBIAS SETTLE VDDL VSS clock_buffer
xshift clk_low CLK VDDL VDDH VSS level_shifter

* estimated wire loads
cw_nbias IBIAS VSS 30f
cw_clk_low clk_low VSS 5f
.ends buntick

* duty_cycle_fsm in Icarus through d_cosim, with kit cells on every pin
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt fsm_cosim CLK CMP_LO CMP_HI MODE RESET_N STALL EN CMP_EN SETTLE VDDD VSS

* input cells
xin_clk clk_cell CLK VDDD VSS sg13g2_buf_1
xin_lo lo_cell CMP_LO VDDD VSS sg13g2_buf_1
xin_hi hi_cell CMP_HI VDDD VSS sg13g2_buf_1
xin_mode mode_cell MODE VDDD VSS sg13g2_buf_1
xin_reset reset_cell RESET_N VDDD VSS sg13g2_buf_1
xin_stall stall_cell STALL VDDD VSS sg13g2_buf_1

* logic
aadc [%vd(clk_cell VSS) %vd(reset_cell VSS) %vd(mode_cell VSS) %vd(lo_cell VSS) %vd(hi_cell VSS)
+ %vd(stall_cell VSS)] [clk_d reset_d mode_d lo_d hi_d stall_d] fsm_adc
alogic [clk_d reset_d mode_d lo_d hi_d stall_d] [en_d cmp_en_d settle_n_d] fsm_logic
adac [en_d cmp_en_d settle_n_d] [%vd(en_q VSS) %vd(cmp_en_q VSS) %vd(settle_n_q VSS)] fsm_dac

* output cells
xout_en EN en_q VDDD VSS sg13g2_buf_1
xout_cmp_en CMP_EN cmp_en_q VDDD VSS sg13g2_buf_1
xout_settle SETTLE settle_n_q VDDD VSS sg13g2_inv_1

* The input cells already give kit-cell edges, so the bridges add only 10 ps. The logic's
* own delay stands for a flop's clock to output at 1.2 V, and the edges for its output stage.
.model fsm_adc adc_bridge in_low={0.5*vddh} in_high={0.5*vddh} rise_delay=10p fall_delay=10p
.model fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/duty_cycle_fsm.vvp"]
+ delay=300p
.model fsm_dac dac_bridge out_low=0 out_high={vddh} out_undef={0.5*vddh} input_load=1f
+ t_rise=150p t_fall=150p

.ends fsm_cosim

* TRIM LOGIC THROUGH D_COSIM
* the logic clocks on phi1 and resets from rst_n; bridges are set to 1 ps because their 1 ns
* default would move every control edge
acosim_in [phi1 rst_n cmp] [clk_d rst_d cmp_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
atrim [rst_d clk_d cmp_d] [done_d round_d hold_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=1p
acosim_out [done_d round_d hold_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done logic_round logic_hold logic_cal logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

cdone done 0 5f

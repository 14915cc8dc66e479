current_design trim_sar

# CLOCK
# phi1 of the stage, rising 0.5 ns into the 40 ns period
create_clock -name phi1 -period 40 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR DECISION
# The comparator strobes at the phi2 fall, 1.5 ns before the phi1 rise that samples cmp, and
# cmp follows it by the sub-ADC bench's cmp_delay_ns. Late: 1.18 ns at ss_cold, early: 0.59 ns
# at ff_cold (subadc bench, commit 0087232). The delays are 40 - 1.5 + each figure.
set_input_delay -clock phi1 -max 39.68 [get_ports cmp]
set_input_delay -clock phi1 -min 39.09 [get_ports cmp]

# RESET
# rst_n is released between 5 and 20 ns after a phi1 rise, inside phi1.
set_input_delay -clock phi1 -max 20 [get_ports rst_n]
set_input_delay -clock phi1 -min 5 [get_ports rst_n]

# CONTROLS
# trim, cal, hold and round must be steady before phi2 rises, 20 ns after phi1.
set_output_delay -clock phi1 -max 20 [all_outputs]
set_output_delay -clock phi1 -min 0 [all_outputs]

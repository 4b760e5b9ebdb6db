current_design pump_ctrl

create_clock -name clk -period 50 [get_ports clk]

set_input_delay 5 -clock clk [get_ports {en range_sel ov bias_ok}]

# en is asynchronous and resets the synchronizers, so its hold and removal
# are not timed, which also keeps hold repair from chaining delay cells onto en
set_false_path -hold -from [get_ports en]

# 5% derate on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

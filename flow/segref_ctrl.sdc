# CLOCK
# The tester clocks tck at 10 kHz or slower. A 100 ns period keeps the slack a measure of the logic.
create_clock -name tck -period 100 [get_ports tck]

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports tck]
set_load 0.01 $outputs

# rst_n and test clear the flops asynchronously. Their recovery and removal are timed
# from these delays like any other input.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival tck]
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 $outputs
set_output_delay {*}$outside -min 0 $outputs

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

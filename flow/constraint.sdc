# sdm_capture at 64 MHz
source /opt/signoff/sdc.tcl

current_design sdm_capture

set clk_period 15.625
set port_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n en dout pairs[*]}]
set_load 0.01 [all_outputs]

# Register bank ports, against the mean clock arrival at the registers
set register_inputs [get_ports {rst_n en pairs[*]}]
set outside [at_mean_arrival clk]
set port_delay [expr {$clk_period * $port_share}]
set_input_delay {*}$outside -max $port_delay $register_inputs
set_input_delay {*}$outside -min 0 $register_inputs
set_output_delay {*}$outside -max $port_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# dout is asynchronous to clk and feeds only the first synchroniser flop, so it has no real setup or
# hold relation. A max delay of a fifth of the period, clock latency aside, keeps its wire short where a
# full false path would leave it unbounded, and its hold check is dropped.
set_input_delay -clock clk 0 [get_ports dout]
set_max_delay -ignore_clock_latency $port_delay -from [get_ports dout]
set_false_path -hold -from [get_ports dout]

# Derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

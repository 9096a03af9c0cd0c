set flow_dir [expr {[info exists ::env(MARCH_C_FLOW_DIR)] ? $::env(MARCH_C_FLOW_DIR) : "flow"}]
source $flow_dir/macro_timing.tcl
source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]

# DRIVERS, LOADS AND DERATES
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MACRO PORTS
# Port delays count from the mean clock arrival at the registers, where the macro's own CLK
# is taken to arrive.
set outside [at_mean_arrival clk]
set read_words [get_ports {read_data0[*] read_data1[*]}]
set memory_outputs [get_ports {write_enable write_address[*] write_data[*] read_address0[*] read_address1[*]}]
set_input_delay {*}$outside -max $macro_access_max $read_words
set_input_delay {*}$outside -min $macro_rd_change_min $read_words
set_output_delay {*}$outside -max $macro_pin_setup $memory_outputs
set_output_delay {*}$outside -min [expr {-$macro_pin_hold}] $memory_outputs

# CONTROL AND STATUS PORTS
set_input_delay {*}$outside 1.0 [get_ports {reset start}]
set_output_delay {*}$outside 1.0 [get_ports {done passed failed failing_address[*]}]

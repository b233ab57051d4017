current_design alpzet_bist

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start DOUT[*]}]
set_load 0.010 [all_outputs]

# port budgets against the mean clock arrival at the registers, which is where the macro's CLK is taken
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# macro inputs: 0.8 ns setup and 0.4 ns hold at the macro's CLK
set macro_inputs [get_ports {CE WE ADDR[*] DIN[*]}]
set_output_delay {*}$outside -max 0.8 $macro_inputs
set_output_delay {*}$outside -min -0.4 $macro_inputs

# macro output: valid 4 ns after CLK (the access limit), held 0.7 ns after CLK. The earliest DOUT
# change measured is 0.844 ns (10 % off its rail, extracted array at ff, 1.32 V, -20 C)
set_input_delay {*}$outside -max 4.0 [get_ports DOUT[*]]
set_input_delay {*}$outside -min 0.7 [get_ports DOUT[*]]

# control and status; rst_n is asynchronous, so it is timed by recovery and removal
set_input_delay {*}$outside -max 2.0 [get_ports {start rst_n}]
set_input_delay {*}$outside -min 0.1 [get_ports {start rst_n}]
set_output_delay {*}$outside -max 2.0 [get_ports {done fail}]
set_output_delay {*}$outside -min 0.0 [get_ports {done fail}]

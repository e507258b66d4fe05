source /opt/signoff/sdc.tcl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

set path_pins [get_ports {en row[*] col[*] trim[*]}]
set results [get_ports {bit[*] value unstable flip[*] dark range valid done}]
set settings [get_ports {mode[*] margin[*] votes[*] static_trim trim_in[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start q}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $settings
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# fl_top's output latch holds q until 50 ns after the rising edge and has the new decision by 57 ns
set_input_delay {*}$outside -min 50.0 [get_ports q]
set_input_delay {*}$outside -max 57.0 [get_ports q]

# start, the pass settings and the release of rst_n come from logic clocked by clk
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n start}]
set_input_delay {*}$outside -max 20.0 [get_ports {rst_n start}]
set_input_delay {*}$outside -min 0.0 $settings
set_input_delay {*}$outside -max 20.0 $settings

# the select and trim lines must settle within 5 ns of the rising edge, because fl_top's decoders
# take up to 5 ns more and its latch nodes then need 40 ns before clk falls
set_output_delay {*}$outside -max [expr {$clk_period - 5.0}] $path_pins
set_output_delay {*}$outside -min 0.0 $path_pins

# results are taken at the next rising edge
set_output_delay {*}$outside -max 20.0 $results
set_output_delay {*}$outside -min 0.0 $results

current_design modulator_logic

set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bs rst_n}]
set_load 0.02 [all_outputs]

# bs is valid 40 ns after CLK rises and may change as early as the edge
set_input_delay -max 40 -clock clk [get_ports bs]
set_input_delay -min 0 -clock clk [get_ports bs]

# rst_n is asynchronous to CLK and released through the two-stage synchroniser
set_false_path -from [get_ports rst_n]

# the modulator takes TRIM, CAL, RSTI and CHOP in p1, so they must settle before CLK falls
set_output_delay -max [expr {$clk_period / 2}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# selftest_seq at 100 MHz
current_design selftest_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Boundary
# The macro puts a kit buffer at every logic pin, so the ports see one on each side.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The comparators evaluate while clk is high, and we budget their latches 2 ns from the rising edge.
set_input_delay -max 2.0 -clock clk [get_ports {cmp_lo cmp_hi pd}]
set_input_delay -min 0.0 -clock clk [get_ports {cmp_lo cmp_hi pd}]
set_output_delay 2.0 -clock clk [all_outputs]

# test_en rises only while the tester holds the clock low, and its fall clears the flops
# asynchronously, so it has no timed path. The two-flop synchroniser releases the reset.
set_false_path -from [get_ports test_en]

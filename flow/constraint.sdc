# Funistim logic constraints

current_design funistim_ctrl

# Clock
create_clock -name clk -period 50.0 [get_ports clk]
# Leave jitter of the bench clock to setup, since a hold check compares one edge with itself
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SCLK, CS_N and MOSI reach two-flop synchronisers, so the value only bounds the wire to the first stage
set_input_delay -clock clk -max 10.0 [get_ports {sclk cs_n mosi}]
set_input_delay -clock clk -min 1.0 [get_ports {sclk cs_n mosi}]

# RST_N and vddl_ok clear the flops asynchronously, and 10 ns bounds their recovery and removal paths
set_input_delay -clock clk -max 10.0 [get_ports {rst_n vddl_ok}]
set_input_delay -clock clk -min 1.0 [get_ports {rst_n vddl_ok}]

# Outputs feed level shifters of the analog core, which get half the period to settle
set_output_delay -clock clk -max 25.0 [get_ports {code[*] dac_rst en dir armed}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] dac_rst en dir armed}]

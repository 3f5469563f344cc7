current_design sar_logic

set period 31.25

# clocks
create_clock -name clk -period $period [get_ports CLK]

# CLKC leaves the block as the comparator's clock (~CLK through the kit's clock
# gate, enabled by the window register). It is defined on its port with
# -combinational so that its latency follows the gate and never the window
# register, and the comparator's data below counts from that pin.
create_generated_clock -name clkc -source [get_ports CLK] -combinational -invert [get_ports CLKC]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_load 0.02 [get_ports CLKC]

# comparator decision
# The comparator decides within 5 ns of the rise of CLKC (1 ns more is allowed
# for its latch and wiring) and holds the result until the next rise, so the
# decision is captured on the following rising CLK.
set_input_delay -clock clkc -max 6.0 [get_ports {CMP_P CMP_N}]
set_input_delay -clock clkc -min 0.5 [get_ports {CMP_P CMP_N}]

# power-down, asynchronous to CLK and released through the block's own synchroniser
set_false_path -from [get_ports PD]

# reset release, synchronous to CLK outside the block
set_input_delay -clock clk -max 5.0 [get_ports RST_N]
set_input_delay -clock clk -min 1.0 [get_ports RST_N]

# switch drivers and sampling switch
# Counted from the falling edge, because every bottom plate needs 8 ns to
# settle before the comparator fires half a cycle after the capture.
set plate_ports [get_ports {DNP[*] DNN[*] SAMPLE}]
set_output_delay -clock clk -clock_fall -max 8.0 $plate_ports
set_output_delay -clock clk -clock_fall -min 0.0 $plate_ports

# code and strobe
set_output_delay -clock clk -max 4.0 [get_ports {CODE[*] VALID}]
set_output_delay -clock clk -min 0.0 [get_ports {CODE[*] VALID}]

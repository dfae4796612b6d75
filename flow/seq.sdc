# Phorvo sequencer, 1 MHz
current_design seq

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# comparator
# CMP is preset while CLK is high and decides while it is low, within 250 ns of the falling
# edge. It may move right after the rising edge, so its earliest arrival is taken as zero.
set_input_delay -max 750 -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# asynchronous inputs
# PD and RST_N are taken in through two flops each, and PD reaches sleep through one gate,
# so their timing is not checked against the clock.
set_input_delay 0 -clock clk [get_ports {pd rst_n}]
set_false_path -from [get_ports {pd rst_n}]

# outputs
# The DAC's switches and the host get 200 ns of each cycle after the sequencer's own delay.
set_output_delay 200 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

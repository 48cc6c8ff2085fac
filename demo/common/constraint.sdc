# a block of dual-rail cells: no clock; a virtual clock times input -> output paths
create_clock -name vclk -period 5.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

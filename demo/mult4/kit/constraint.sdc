# the kit-cell multiplier: a tight virtual clock so that synthesis and the flow's repair
# steps size for speed (the comparison is its fastest input -> output path)
create_clock -name vclk -period 1.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# Every-cell block: CLK clocks the flops and, through the block's own four
# clock inverters, the domino cells.  A virtual clock times CLK as an input,
# so the flow builds no clock tree of its own; 10 ns: no timing repair.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

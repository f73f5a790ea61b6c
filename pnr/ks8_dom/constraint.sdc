# Domino 8-bit adder.  CLK is the precharge/evaluate signal of the project's
# own eq. 4 clock tree, timed as an input like A and B: a virtual clock keeps
# the flow from building a clock tree of its own.  10 ns: no timing repair.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# d3l 8-bit adder: combinational from A, B to S, COUT, timed against a
# virtual clock.  10 ns: loose enough that the flow repairs no timing.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

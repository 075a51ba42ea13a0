# A constraint file that sets its least output delay on every output at once,
# as the controller's file did before the macro's hold time was given, and
# names no $macro_inputs.
create_clock -name clk -period 10.0 [get_ports clk]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

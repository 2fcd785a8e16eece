# pecarry_ctrl constraints

create_clock -name clk -period 10.0 [get_ports clk]

# Interface inputs
# The source is taken to launch on the rising edge of clk with up to 2 ns of
# clock to output, the value the testbench drives with.
set interface_inputs [get_ports {rst_n code_load code_in[*] trim_load trim_in[*]}]
set_input_delay 2.0 -clock clk $interface_inputs

# Macro inputs
# The macro samples D on the rising edge of clk and needs it stable from 2 ns
# before to 2 ns after, so both edges of that window are budgeted here.
set macro_ports [get_ports {D[*] T[*]}]
set_output_delay -max 2.0 -clock clk $macro_ports
set_output_delay -min -2.0 -clock clk $macro_ports
set_load 0.02 $macro_ports

# Derate both corners by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

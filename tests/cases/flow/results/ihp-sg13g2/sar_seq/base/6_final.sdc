###############################################################################
# Created by write_sdc
###############################################################################
current_design sar_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {b[0]}]
set_output_delay 45.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {b[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {b[0]}]
set_output_delay 45.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {b[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {b[1]}]
set_output_delay 45.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {b[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {b[1]}]
set_output_delay 45.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {b[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {done}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {done}]
set_output_delay 45.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {b[1]}]

# sar_seq at the fast mode's 10 MHz; both clock edges carry state
current_design sar_seq

set clk_period 100.0
set half_period [expr {$clk_period / 2}]

create_clock -name clk -period $clk_period -waveform [list 0 $half_period] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers: the column's clock buffer, and a kit buf_1 on every other input (the column's
# logic and the comparator's own buffer)
set controls [get_ports {start mode rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $controls [get_ports cmp]]

# The column's logic launches start, mode and rst_n on the rising edge and gets a fifth of
# the period. Their earliest arrival is a register's clock-to-output through one buffer.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $controls
set_input_delay -clock clk -min 0.5 $controls

# cmp follows the strobe, which rises on the rising edge, through the latch and its buffer,
# and is taken at the next falling edge. The comparator gets 40 ns of that half-period,
# the logic the last 10. It cannot move before the strobe has reached the latch.
set_input_delay -clock clk -max 40.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# Every output is a register's value and changes on either edge. The switches and plate
# drivers beside the block need the rest of the half-period to settle, so each output must
# arrive within 5 ns of the edge that launched it: the delay is counted against both edges.
set outputs [all_outputs]
set output_budget 5.0
set_output_delay -clock clk -max [expr {$half_period - $output_budget}] $outputs
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$half_period - $output_budget}] $outputs
set_output_delay -clock clk -add_delay -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $outputs

# loads: one kit cell input (about 3 fF) and the wire to it beside the block; done and
# the code leave the column, so their wire is longer
set_load 0.010 $outputs
set_load 0.020 [get_ports {done code[*]}]

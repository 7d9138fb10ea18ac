# One clock; inputs and outputs registered inside the block, so the graded paths are flop to flop.
# The longest is our flip-flop through every combinational cell in series to our next flip-flop
# (33 cells; 7.7 ns at the slow corner): the period leaves it room at every corner.
current_design za_block
set clk_period 10.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * 0.2}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock core_clock [all_outputs]

current_design tus_cal

# CLOCK
# 128 kHz, a quarter period after phi1.
set clk_period 7812.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# INPUTS
# cmp_out leaves the comparator's latch after the strobe on clk's falling edge, so it arrives
# half a period before the rising edge that reads it, and changes no earlier than that edge.
set_input_delay -max [expr {$clk_period / 2}] -clock clk [get_ports cmp_out]
set_input_delay -min [expr {$clk_period / 2}] -clock clk [get_ports cmp_out]
# rst_n reaches only the reset synchroniser, released within a tenth of a period after the edge.
set_input_delay -max [expr {$clk_period * 0.1}] -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp_out rst_n}]

# OUTPUTS
# into the level shifters and the comparator
set_output_delay -max [expr {$clk_period * 0.1}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

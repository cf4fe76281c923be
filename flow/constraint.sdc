# sar_ctrl constraints

current_design sar_ctrl

# Every budget counts from the clock edge at the clk pin, because clock_gen,
# the comparator and the tester take the same bench clock without the tree.
set clk_period 5.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
# The tester's pins are taken as sg13g2_buf_4. q comes from the output
# inverter of comp_outlatch (1 um and 2 um), which is near sg13g2_inv_2.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n phi_t}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports q]

# One load covers every output: the bit 8 predriver of cdac_driver is 6 um of
# gate (about 9 fF), and the code pins carry 10 fF in the rig.
set_load 0.010 [all_outputs]

# comparator decision
# q is valid 2.2 ns after the rising edge (strobe 0.4 ns plus the 1.8 ns delay
# row) and moves no earlier than the strobe. It is registered on the falling edge.
set strobe 0.4
set_input_delay -clock clk -max [expr {$strobe + 1.8}] [get_ports q]
set_input_delay -clock clk -min $strobe [get_ports q]

# tester inputs
# rst_n and phi_t are driven from the rising edge. The tester's edges are
# assumed to land within 1 ns of it.
set tester_skew 1.0
set_input_delay -clock clk -max $tester_skew [get_ports {rst_n phi_t}]
set_input_delay -clock clk -min 0 [get_ports {rst_n phi_t}]

# DAC bits
# They step on the falling edge and must reach the pins within 0.9 ns of it,
# which leaves the DAC 2.0 ns before the next strobe.
set dac_budget 0.9
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $dac_budget}] [get_ports {dac_p[*] dac_n[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {dac_p[*] dac_n[*]}]

# enables for clock_gen
# clock_gen takes both on its next rising edge, sample_en a period after its
# launch and comp_en half a period after. Its clock buffer and latch input
# need them 0.3 ns ahead of the edge at the pin.
set_output_delay -clock clk -max 0.3 [get_ports {sample_en comp_en}]
set_output_delay -clock clk -min 0 [get_ports {sample_en comp_en}]

# results to the tester
# The tester samples code and valid on the next rising edge, with the same
# skew as its drive.
set_output_delay -clock clk -max $tester_skew [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

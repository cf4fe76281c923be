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

# loads
# The code pins carry 10 fF in the rig. Each DAC line drives the first gates of
# cdac_driver at about 1.5 fF per um of gate plus 3 fF of wire: decision and
# decision_b reach one driver, the other lines both.
set_load 0.010 [all_outputs]
set_load 0.006 [get_ports {decision[6] decision_b[6] decision[5] decision_b[5] decision[4] decision_b[4]}]
set_load 0.006 [get_ports {decision[3] decision_b[3] decision[2] decision_b[2] decision[1] decision_b[1] decision[0] decision_b[0]}]
set_load 0.053 [get_ports park_b]
set_load 0.033 [get_ports park]
set_load 0.033 [get_ports {pending[8]}]
set_load 0.024 [get_ports {pending[7]}]
set_load 0.017 [get_ports {decision[8] decision_b[8]}]
set_load 0.018 [get_ports {tested[7]}]
set_load 0.014 [get_ports {pending[6]}]
set_load 0.011 [get_ports {decision[7] decision_b[7]}]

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

# DAC lines
# They step on the falling edge and must reach the pins within 0.9 ns of it,
# which leaves the DAC 2.0 ns before the next strobe.
set dac_budget 0.9
set dac_lines [get_ports {decision[*] decision_b[*] pending[*] tested[*] park park_b}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $dac_budget}] $dac_lines
set_output_delay -clock clk -clock_fall -min 0 $dac_lines

# park returns the DAC from the rising edge of T0, with the same 0.9 ns. Without
# this bound the half period to the next falling edge would be taken as its budget.
# The output delay above is subtracted from a maximum delay, so a full period here
# leaves 0.9 ns.
set_max_delay $clk_period -rise_from [get_clocks clk] -to $dac_lines

# enables for clock_gen
# comp_en is latched by clock_gen's strobe and must block tracking before the
# next rising edge. sample_en opens the clock into tracking in T1, so it must be
# high 0.3 ns before the falling edge that samples.
set_output_delay -clock clk -max 0.3 [get_ports comp_en]
set_output_delay -clock clk -min 0 [get_ports comp_en]
set_output_delay -clock clk -clock_fall -max 0.3 [get_ports sample_en]
set_output_delay -clock clk -clock_fall -min 0 [get_ports sample_en]

# results to the tester
# The tester samples code and valid on the next rising edge, with the same
# skew as its drive.
set_output_delay -clock clk -max $tester_skew [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

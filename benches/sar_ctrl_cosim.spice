* sar_ctrl through d_cosim

.subckt sar_ctrl clk rst_n q phi_t
+ sample_en comp_en
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid vdd vss

* load each input pin with a kit cell
xin_clk clk_root clk vdd vss sg13g2_buf_4
xin_rst_n rst_n_buf rst_n vdd vss sg13g2_buf_1
xin_q q_buf q vdd vss sg13g2_buf_1
xin_phi_t phi_t_buf phi_t vdd vss sg13g2_buf_1

* replica of the clock tree, one leaf of each edge
* The logic's registers clock from these leaves, so the tree's delay tracks the corner on transistors.
xclock_inv clk_b clk_root vdd vss sg13g2_inv_1
xleaf_rise leaf_rise clk_root vdd vss sg13g2_buf_2
xleaf_fall leaf_fall clk_b vdd vss sg13g2_buf_2
croot_leaves clk_root vss 5f
cb_leaves clk_b vss 5f
crise_sinks leaf_rise vss 33f
cfall_sinks leaf_fall vss 33f

* toggle flip-flops, one clock-to-output after each edge
* The model's clock is the exclusive OR of the two, so its registers switch one kit
* flip-flop delay after the tree, as the synthesised registers do.
xtoggle_rise mark_rise leaf_rise next_rise rst_n_buf vdd vss sg13g2_dfrbpq_1
xnext_rise next_rise mark_rise vdd vss sg13g2_inv_1
xtoggle_fall mark_fall leaf_fall next_fall rst_n_buf vdd vss sg13g2_dfrbpq_1
xnext_fall next_fall mark_fall vdd vss sg13g2_inv_1

* convert the buffered inputs to events
* The bridges are referenced to ground, so vss must be the ground node.
ain [mark_rise mark_fall rst_n_buf q_buf phi_t_buf] [rise_d fall_d rst_n_d q_d phi_t_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* run the compiled RTL
acore [rise_d fall_d rst_n_d q_d phi_t_d]
+ [sample_en_d comp_en_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d
+ dac_p2_d dac_p1_d dac_p0_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d
+ dac_n3_d dac_n2_d dac_n1_d dac_n0_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"]
+ delay=1p

* return the outputs to analog levels
aout [sample_en_d comp_en_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d
+ dac_p2_d dac_p1_d dac_p0_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d
+ dac_n3_d dac_n2_d dac_n1_d dac_n0_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [sample_en_a comp_en_a dac_p8_a dac_p7_a dac_p6_a dac_p5_a dac_p4_a dac_p3_a
+ dac_p2_a dac_p1_a dac_p0_a dac_n8_a dac_n7_a dac_n6_a dac_n5_a dac_n4_a
+ dac_n3_a dac_n2_a dac_n1_a dac_n0_a code9_a code8_a code7_a code6_a
+ code5_a code4_a code3_a code2_a code1_a code0_a valid_a]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p

* drive each output pin from a kit cell
xout_sample_en sample_en sample_en_a vdd vss sg13g2_buf_1
xout_comp_en comp_en comp_en_a vdd vss sg13g2_buf_1
xout_dac_p8 dac_p8 dac_p8_a vdd vss sg13g2_buf_1
xout_dac_p7 dac_p7 dac_p7_a vdd vss sg13g2_buf_1
xout_dac_p6 dac_p6 dac_p6_a vdd vss sg13g2_buf_1
xout_dac_p5 dac_p5 dac_p5_a vdd vss sg13g2_buf_1
xout_dac_p4 dac_p4 dac_p4_a vdd vss sg13g2_buf_1
xout_dac_p3 dac_p3 dac_p3_a vdd vss sg13g2_buf_1
xout_dac_p2 dac_p2 dac_p2_a vdd vss sg13g2_buf_1
xout_dac_p1 dac_p1 dac_p1_a vdd vss sg13g2_buf_1
xout_dac_p0 dac_p0 dac_p0_a vdd vss sg13g2_buf_1
xout_dac_n8 dac_n8 dac_n8_a vdd vss sg13g2_buf_1
xout_dac_n7 dac_n7 dac_n7_a vdd vss sg13g2_buf_1
xout_dac_n6 dac_n6 dac_n6_a vdd vss sg13g2_buf_1
xout_dac_n5 dac_n5 dac_n5_a vdd vss sg13g2_buf_1
xout_dac_n4 dac_n4 dac_n4_a vdd vss sg13g2_buf_1
xout_dac_n3 dac_n3 dac_n3_a vdd vss sg13g2_buf_1
xout_dac_n2 dac_n2 dac_n2_a vdd vss sg13g2_buf_1
xout_dac_n1 dac_n1 dac_n1_a vdd vss sg13g2_buf_1
xout_dac_n0 dac_n0 dac_n0_a vdd vss sg13g2_buf_1
xout_code9 code9 code9_a vdd vss sg13g2_buf_1
xout_code8 code8 code8_a vdd vss sg13g2_buf_1
xout_code7 code7 code7_a vdd vss sg13g2_buf_1
xout_code6 code6 code6_a vdd vss sg13g2_buf_1
xout_code5 code5 code5_a vdd vss sg13g2_buf_1
xout_code4 code4 code4_a vdd vss sg13g2_buf_1
xout_code3 code3 code3_a vdd vss sg13g2_buf_1
xout_code2 code2 code2_a vdd vss sg13g2_buf_1
xout_code1 code1 code1_a vdd vss sg13g2_buf_1
xout_code0 code0 code0_a vdd vss sg13g2_buf_1
xout_valid valid valid_a vdd vss sg13g2_buf_1

.ends sar_ctrl

* sar_ctrl through d_cosim

.subckt sar_ctrl clk rst_n q phi_t
+ sample_en comp_en park park_b
+ tested7 tested6 tested5 tested4 tested3 tested2 tested1 tested0
+ pending8 pending7 pending6 pending5 pending4 pending3 pending2 pending1 pending0
+ decision8 decision7 decision6 decision5 decision4 decision3 decision2 decision1 decision0
+ decision_b8 decision_b7 decision_b6 decision_b5 decision_b4 decision_b3 decision_b2 decision_b1 decision_b0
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

* convert the buffered inputs and the rising leaf, which clocks the logic in reset, to events
* The bridges are referenced to ground, so vss must be the ground node.
ain [mark_rise mark_fall rst_n_buf q_buf phi_t_buf leaf_rise] [rise_d fall_d rst_n_d q_d phi_t_d leaf_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* run the compiled RTL
acore [rise_d fall_d rst_n_d q_d phi_t_d leaf_d]
+ [sample_en_d comp_en_d park_d park_b_d tested7_d tested6_d tested5_d tested4_d tested3_d tested2_d
+ tested1_d tested0_d pending8_d pending7_d pending6_d pending5_d pending4_d
+ pending3_d pending2_d pending1_d pending0_d decision8_d decision7_d decision6_d
+ decision5_d decision4_d decision3_d decision2_d decision1_d decision0_d
+ decision_b8_d decision_b7_d decision_b6_d decision_b5_d decision_b4_d
+ decision_b3_d decision_b2_d decision_b1_d decision_b0_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"]
+ delay=1p

* return the outputs to analog levels
aout [sample_en_d comp_en_d park_d park_b_d tested7_d tested6_d tested5_d tested4_d tested3_d tested2_d
+ tested1_d tested0_d pending8_d pending7_d pending6_d pending5_d pending4_d
+ pending3_d pending2_d pending1_d pending0_d decision8_d decision7_d decision6_d
+ decision5_d decision4_d decision3_d decision2_d decision1_d decision0_d
+ decision_b8_d decision_b7_d decision_b6_d decision_b5_d decision_b4_d
+ decision_b3_d decision_b2_d decision_b1_d decision_b0_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [sample_en_a comp_en_a park_a park_b_a tested7_a tested6_a tested5_a tested4_a tested3_a tested2_a
+ tested1_a tested0_a pending8_a pending7_a pending6_a pending5_a pending4_a
+ pending3_a pending2_a pending1_a pending0_a decision8_a decision7_a decision6_a
+ decision5_a decision4_a decision3_a decision2_a decision1_a decision0_a
+ decision_b8_a decision_b7_a decision_b6_a decision_b5_a decision_b4_a
+ decision_b3_a decision_b2_a decision_b1_a decision_b0_a code9_a code8_a code7_a
+ code6_a code5_a code4_a code3_a code2_a code1_a code0_a valid_a]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p

* drive each output pin from a kit cell
xout_sample_en sample_en sample_en_a vdd vss sg13g2_buf_1
xout_comp_en comp_en comp_en_a vdd vss sg13g2_buf_1
xout_park park park_a vdd vss sg13g2_buf_1
xout_park_b park_b park_b_a vdd vss sg13g2_buf_1
xout_tested7 tested7 tested7_a vdd vss sg13g2_buf_1
xout_tested6 tested6 tested6_a vdd vss sg13g2_buf_1
xout_tested5 tested5 tested5_a vdd vss sg13g2_buf_1
xout_tested4 tested4 tested4_a vdd vss sg13g2_buf_1
xout_tested3 tested3 tested3_a vdd vss sg13g2_buf_1
xout_tested2 tested2 tested2_a vdd vss sg13g2_buf_1
xout_tested1 tested1 tested1_a vdd vss sg13g2_buf_1
xout_tested0 tested0 tested0_a vdd vss sg13g2_buf_1
xout_pending8 pending8 pending8_a vdd vss sg13g2_buf_1
xout_pending7 pending7 pending7_a vdd vss sg13g2_buf_1
xout_pending6 pending6 pending6_a vdd vss sg13g2_buf_1
xout_pending5 pending5 pending5_a vdd vss sg13g2_buf_1
xout_pending4 pending4 pending4_a vdd vss sg13g2_buf_1
xout_pending3 pending3 pending3_a vdd vss sg13g2_buf_1
xout_pending2 pending2 pending2_a vdd vss sg13g2_buf_1
xout_pending1 pending1 pending1_a vdd vss sg13g2_buf_1
xout_pending0 pending0 pending0_a vdd vss sg13g2_buf_1
xout_decision8 decision8 decision8_a vdd vss sg13g2_buf_1
xout_decision7 decision7 decision7_a vdd vss sg13g2_buf_1
xout_decision6 decision6 decision6_a vdd vss sg13g2_buf_1
xout_decision5 decision5 decision5_a vdd vss sg13g2_buf_1
xout_decision4 decision4 decision4_a vdd vss sg13g2_buf_1
xout_decision3 decision3 decision3_a vdd vss sg13g2_buf_1
xout_decision2 decision2 decision2_a vdd vss sg13g2_buf_1
xout_decision1 decision1 decision1_a vdd vss sg13g2_buf_1
xout_decision0 decision0 decision0_a vdd vss sg13g2_buf_1
xout_decision_b8 decision_b8 decision_b8_a vdd vss sg13g2_buf_1
xout_decision_b7 decision_b7 decision_b7_a vdd vss sg13g2_buf_1
xout_decision_b6 decision_b6 decision_b6_a vdd vss sg13g2_buf_1
xout_decision_b5 decision_b5 decision_b5_a vdd vss sg13g2_buf_1
xout_decision_b4 decision_b4 decision_b4_a vdd vss sg13g2_buf_1
xout_decision_b3 decision_b3 decision_b3_a vdd vss sg13g2_buf_1
xout_decision_b2 decision_b2 decision_b2_a vdd vss sg13g2_buf_1
xout_decision_b1 decision_b1 decision_b1_a vdd vss sg13g2_buf_1
xout_decision_b0 decision_b0 decision_b0_a vdd vss sg13g2_buf_1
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

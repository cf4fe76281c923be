* sar_adc

.include comparator.spice

.subckt sar_adc vinp vinn vref vcm clk rst_n phi_t code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* sampling switches
XSWP vinp topp sample vdd vss bootstrap_switch
XSWN vinn topn sample vdd vss bootstrap_switch

* capacitor arrays and their drivers
XARP topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss cdac_array
XARN topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac_array
* The P array takes the decision register's inverted output and the N array its true one.
XDRP dcb8 dcb7 dcb6 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vss cdac_driver
XDRN dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vss cdac_driver

* comparator and its input switches
XINP topp cinp sample join vcm vdd vss comp_input
XINN topn cinn sample join vcm vdd vss comp_input
XCMP cinp cinn clkc clkcb phi_t q qb vdd vss comparator

* phases and logic
XCLK clk sample_en comp_en sample join clkc clkcb vdd vss clock_gen
XCTL clk rst_n q phi_t sample_en comp_en park park_b t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0
+ dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dcb8 dcb7 dcb6 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss sar_ctrl

* wire estimates, about 0.1 fF/um over 150 to 250 um of routing
CWS sample vss 20f
CWJ join vss 15f
CWC clkc vss 10f
CWCB clkcb vss 10f
CWQ q vss 5f

.ends

* sar_adc

.include comparator.spice

.subckt sar_adc vinp vinn vref vcm clk rst_n phi_t code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* sampling switches
XSWP vinp topp sample vdd vss bootstrap_switch
XSWN vinn topn sample vdd vss bootstrap_switch

* capacitor arrays and their drivers
XARP topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss cdac_array
XARN topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac_array
XDRP dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vss cdac_driver
XDRN dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vss cdac_driver

* comparator and its input switches
XINP topp cinp sample join vcm vdd vss comp_input
XINN topn cinn sample join vcm vdd vss comp_input
XCMP cinp cinn clkc clkcb phi_t q qb vdd vss comparator

* phases and logic
XCLK clk sample_en comp_en sample join clkc clkcb vdd vss clock_gen
XCTL clk rst_n q phi_t sample_en comp_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss sar_ctrl

* wire estimates, about 0.1 fF/um over 150 to 250 um of routing
CWS sample vss 20f
CWJ join vss 15f
CWC clkc vss 10f
CWCB clkcb vss 10f
CWQ q vss 5f

.ends

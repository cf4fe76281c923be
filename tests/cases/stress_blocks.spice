* stress generator cases: made-up blocks

.subckt frontend in out sample vdd vss
XSW in out sample vdd vss bootstrap_switch
XIN out cin sample vdd vss comp_input
.ends

.subckt bootstrap_switch vin vout sample vdd vss
XMN5 g vdd g1 vss sg13_lv_nmos w=1u l=0.13u   ; cascode
XMSW vout g vin vss sg13_lv_nmos w=2u l=0.13u $ switch
XCB g g1 cap_cmim w=5u l=5u
.ends

.subckt comp_input top cin sample vdd vss
XMPS sb sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* the cascode after another device, and split over two lines
XMN5 g vdd g1 vss
+ sg13_lv_nmos w=1u l=0.13u
.ends

.subckt cdac_driver d b vref vdd vss
XMPO b d vref vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt clock_gen clk sample vdd vss
XMN sample clk 0 vss sg13_lv_nmos w=1u l=0.13u
.ends

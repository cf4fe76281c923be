* bootstrap_switch

.subckt bootstrap_switch vin vout sample vdd vss

* sample inverter
XMPI sb sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; small against MN4 and MP11, to keep the sample edge's feedthrough off sb
XMNI sb sample vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.18u ps=1.18u  ; balanced with MPI

* late release of cb
XMPJ sbj sample vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; turns MN1 on at the sampling edge, so cb and ct come down with g and MN5 is relieved
XMNJ sbj sample vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=1.0u ps=1.0u    ; long and narrow, so MN1 holds cb at vss until g has risen past it

* boot capacitor
XCB ct cb cap_cmim w=16.25u l=16.25u   ; 396 fF, boost above 0.97 V at slow_cold against about 50 fF on ct and g

* recharge while off
XMN1 cb sbj vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; keeps cb at vss against the droop of ct while g charges
XMP3 ct g vdd ct sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; well on ct, off while g is boosted

* gate discharge
XMN4 g1 sb vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.44p as=0.44p pd=3.28u ps=3.28u     ; sets the sampling edge, weaker than MN5
XMN5 g vdd g1 vss sg13_lv_nmos w=10.0u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u     ; about eight times MN4, so g follows g1 down past the slower MP6 and g1 stays within 1.5 V of g
XMP11 g1 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u   ; parks g1 at vdd while on, so MN5 sees under 1.5 V

* boost while on
XMP6 g x ct ct sg13_lv_pmos w=2.0u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; well on ct, long so g draws its charge through CB and MN1 slowly and cb stays near vss
XMP7 x sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds MP6 off while off
XMN8 x g cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u        ; keeps MP6 gate at cb once boosted
XMN9 x sample cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; starts the boost
XMN10 cb g vin vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; lifts cb to the input behind g, so ct never passes g by more than vdd

* sampling switch
XMSW vout g vin vss sg13_lv_nmos w=6.0u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 0.6 ns tau into 2.1 pF at slow_cold and 1.05 V, shared drain on the top plate

.ends

* bootstrap_switch

.subckt bootstrap_switch vin vout sample vdd vss

* sample inverter
XMPI sb sample vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; drives MN1 and MN4 only
XMNI sb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; balanced with MPI

* boot capacitor
XCB ct cb cap_cmim w=15u l=15u   ; 340 fF, boost above 0.95 V at slow_cold against about 45 fF on ct and g

* recharge while off
XMN1 cb sb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; empties cb within the hold phase
XMP3 ct g vdd ct sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; well on ct, off while g is boosted

* gate discharge
XMN4 g1 sb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; sets the sampling edge, weaker than MN5
XMN5 g vdd g1 vss sg13_lv_nmos w=6.0u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u     ; six times MN4, so g follows g1 down and MN5 stays under 1.5 V
XMP11 g1 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u   ; parks g1 at vdd while on, so MN5 sees under 1.5 V

* boost while on
XMP6 g x ct ct sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; passes ct to g, well on ct
XMP7 x sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds MP6 off while off
XMN8 x g cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u        ; keeps MP6 gate at cb once boosted
XMN9 x sample cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; starts the boost
XMN10 cb g vin vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; lifts cb to the input
XMN11 cb sample vin vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; holds cb at the input while g charges, else cb dips 0.4 V below vss

* sampling switch
XMSW vout g vin vss sg13_lv_nmos w=6.0u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 0.6 ns tau into 2.1 pF at slow_cold and 1.05 V, shared drain on the top plate

.ends

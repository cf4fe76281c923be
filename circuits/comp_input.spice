* comp_input

.subckt comp_input top cin sample join vcm vdd vss

* local phase inverters
XMPS sb sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNS sb sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMPJ jb join vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNJ jb join vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* VCM reset of cin while tracking
XMNC cin vdd nr vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; always on, keeps nr below vdd when the comparator's reset kicks cin past the rail
XMNR nr sample vcm vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; twice as wide as alone, so the two in series conduct as the single 2 um did
XMPR cin sb vcm vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       ; cin returns from the last decision to VCM within the track phase

* series switch boot capacitor
XCB ct cb cap_cmim w=5u l=5u   ; 37 fF, so the boost is 1.07 V at fast_hot and 0.89 V at slow_cold

* recharge while open
XMN1 cb jb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 ct g vdd ct sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        ; well on ct, off while g is boosted, wide so it feeds g on join and cb stays near ground

* gate discharge
XMN4 g1 jb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u   ; weaker than MN5
XMN5 g vdd g1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; five times MN4, so g follows g1 down and MN5 stays under 1.5 V
XMP11 g1 jb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u   ; parks g1 at vdd while on, so MN5 sees under 1.5 V

* boost on join
XMP6 g x ct ct sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          ; well on ct, wide so g keeps up with ct on fast top-plate steps
XMP7 x join vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMN8 x g cb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMN9 x join cb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* refer the boost to the top plate
* The gate follows the top plate, so a fast DAC step leaves gate to drain at the boost. Referred
* to cin alone, the gate lagged each step and the comparator's reset kick by up to 0.4 V at fast_hot.
* Both paths reach cb through x, which sits at vdd while open, so neither leaks when off.
XMN10 x g top vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; minimum width, 0.1 fF on the top plate
XMN12 x g cin vss sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; slow pull toward cin, so the gate rides the long reset kick at slow_cold but not a 0.1 ns step

* series switch
XMSW top g cin vss sg13_lv_nmos w=1.4u l=0.13u ng=2 ad=0.266p as=0.476p pd=2.16u ps=4.16u   ; about 1.6 kohm at slow_cold, shared drain on the top plate

.ends

* comparator preamplifier

.subckt comp_preamp inp inn clk dip din vdd vss

* input pair, cross-quad (row 1: D A B D, row 2: D B A D)
XA1 dip inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u   ; W L 8 um2 a side for 2 mV pair offset
XB1 din inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u   ; matches XA1
XB2 din inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u   ; matches XA1
XA2 dip inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u   ; matches XA1

* row-end dummies
XD1 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; one finger, edge of row 1
XD2 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; one finger, edge of row 1
XD3 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; one finger, edge of row 2
XD4 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; one finger, edge of row 2

* clocked tail
XT tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u   ; low current for pair gm/Id, two fingers so the drain sits on the axis

* reset to vdd
XRP dip clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; small load, resets well within 2.5 ns
XRN din clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; matches XRP

.ends

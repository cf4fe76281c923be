* comparator regenerative latch

.subckt comp_latch dip din clkb outp outn vdd vss

* clocked tail
XT top clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; carries the regeneration current

* cross-coupled inverters
XPP outp outn top vdd sg13_lv_pmos w=6u l=0.5u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u   ; dominant latch offset term, W L 3 um2
XPN outn outp top vdd sg13_lv_pmos w=6u l=0.5u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u   ; matches XPP
XNP outp outn vss vss sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u   ; above minimum L for matching
XNN outn outp vss vss sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u   ; matches XNP

* input and reset
XIP outp dip vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; holds outp low until dip falls, W L 2 um2 for offset
XIN outn din vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; matches XIP

.ends

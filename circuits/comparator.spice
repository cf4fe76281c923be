* comparator

.subckt comparator inp inn clkc clkcb phi_t q qb vdd vss

XPRE inp inn clkc dip din vdd vss comp_preamp
XLATCH dip din clkcb outp outn vdd vss comp_latch
XOUT outp outn phi_t q qb vdd vss comp_outlatch

* add wire estimates
CWDP dip vss 2f
CWDN din vss 2f
CWOP outp vss 2f
CWON outn vss 2f

.ends

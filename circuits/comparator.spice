* comparator

.subckt comparator inp inn clkc clkcb phi_t q qb vdd vss

XPRE inp inn clkc dip din vdd vss comp_preamp
XLATCH dip din clkcb outp outn vdd vss comp_latch
XOUT outp outn phi_t q qb vdd vss comp_outlatch

* wires between the drawn cells, from the placement in layout/core.tcl
* dip and din cross a 0.3 um gap from the preamplifier to the latch above it. outp and
* outn run about 4 um up and 9 um across to the output latch's left edge, at 0.1 fF/um.
CWDP dip vss 0.05f
CWDN din vss 0.05f
CWOP outp vss 1.4f
CWON outn vss 1.4f

.ends

* Comparator output latch with open screen

.subckt comp_outlatch outp outn phi_t q qb vdd vss

* invert outn for the pull-up and the n-branch clock
XIP outn_b outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ outn load close to outp's
XIN outn_b outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ outn load close to outp's

* write the storage node
XWN nq outp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ q rises 0.1 ns after outp at slow_cold
XWP nq outn_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches XWN's pull

* forward inverter
XFP q nq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives a kit buffer and the loop
XFN q nq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ trip near mid-rail

* clocked feedback inverter, n branch holds nq low and p branch holds it high
XBN nq q bn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds nq below 0.1 V against MTP
XCN bn outn_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ opens while outn writes
XBP nq q bp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds nq within 0.15 V of vdd against MTN
XCP bp outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ opens while outp writes

* complement output, also the state that the screen samples
XQP qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on q
XQN qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on q

* Test devices after the testable latch of "Design-for-Test Techniques for Opens in
* Undetected Branches in CMOS Latches and Flip-Flops" (Zenteno Ramirez, Espinosa, Champac,
* IEEE Trans. VLSI Systems, 2007), section III.A. The state sampled while phi_t is high
* selects which of MTP and MTN fights, because a pair balanced at the trip point leaves a
* window of a few mV at slow_cold (design note "Screen: a balanced test pair has no window at slow_cold").
* Each test transistor sits at its rail and reaches nq through a switch gated by the held
* state, and is short, so that little channel charge is pushed into the node between them
* at the phi_t edges (design note "Screen: the held state and the test stacks swing past the rails").

* control inverter
XTP phi_tb phi_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives MTN and the sampler
XTN phi_tb phi_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives MTN and the sampler

* sample qb while phi_t is high
XSN state phi_t qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, least charge onto state at the phi_t edges
XSP state phi_tb qb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, least charge onto state at the phi_t edges
XCS vss state vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ hold capacitor, full while state is high
XCSP vdd state vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ hold capacitor, full while state is low

* pull nq up when q was 1, against the n branch
XGP mp state nq vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch, small drop
XMTP vdd phi_t mp vdd sg13_lv_pmos w=0.7u l=0.15u ng=1 ad=0.24p as=0.24p pd=2.08u ps=2.08u $ sets the n-branch limit of 5 to 13 kohm

* pull nq down when q was 0, against the p branch
XGN mn state nq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch, small drop
XMTN vss phi_tb mn vss sg13_lv_nmos w=0.35u l=0.25u ng=1 ad=0.12p as=0.12p pd=1.38u ps=1.38u $ sets the p-branch limit of 5 to 11 kohm

.ends comp_outlatch

* Clock generator

.subckt clock_gen clk sample_en comp_en sample join clkc clkcb vdd vss

* buffer the clock
x1n ck_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small load on the clock pin
x1p ck_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nMOS, equal edges
x2n ck ck_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ drives the strobe delay line
x2p ck ck_b vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  $ twice the nMOS, equal edges

* gate the sampling phase
* track = not comp_en and (ck or not sample_en). comp_en falls at the falling edge of
* T11 and starts tracking with the DAC still at its final code. sample_en is high in
* T1 only, so the falling edge of T1 is the one clock edge that ends tracking. comp_en
* has risen before the rising edge of T2, so sample_en's own delay never reopens it.
x16n track comp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ ends tracking after the edge, not critical
x17n track ck_b g1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ sets the sampling edge, widened
x18n g1 sample_en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ in series with x17n, same width
x16p track comp_en g3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ two in series, starts tracking at T11
x17p g3 ck_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only holds track in T1 high phase
x18p g3 sample_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ carries the rise at T11

* drive sample
x19n sample_b track vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ taper of four into x20
x19p sample_b track vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ twice the nMOS, equal edges
x20n sample sample_b vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u  $ 0.5 pF of switch gates, fast fall
x20p sample sample_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u  $ twice the nMOS, equal edges

* delay the fall of track for join
* Long channels keep the delay within 0.77 to 0.94 ns over the corners.
x21n jd1 track vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel sets the join delay
x21p jd1 track vdd vdd sg13_lv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ twice the nMOS, equal edges
x22n jd2 jd1 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel sets the join delay
x22p jd2 jd1 vdd vdd sg13_lv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ twice the nMOS, equal edges
x23n jd3 jd2 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel sets the join delay
x23p jd3 jd2 vdd vdd sg13_lv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ twice the nMOS, equal edges
x24n delayed jd3 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long channel sets the join delay
x24p delayed jd3 vdd vdd sg13_lv_pmos w=0.6u l=0.6u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ twice the nMOS, equal edges

* make join, break before make
x25n join track vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ join falls as track rises
x26n join delayed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ join falls as track rises
x25p join track jn1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ two in series, 50 fF load
x26p jn1 delayed vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ two in series, 50 fF load

* delay the clock for the strobe
x27n cd1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two stages set the 0.4 ns strobe
x27p cd1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nMOS, equal edges
x28n ck_late cd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two stages set the 0.4 ns strobe
x28p ck_late cd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nMOS, equal edges

* split the clock into matched phases
x29n sp_b ck_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ true phase, first stage
x29p sp_b ck_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nMOS, equal edges
x30n strobe sp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ true phase, drives latch and NAND
x30p strobe sp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ twice the nMOS, equal edges
x31n sp_c ck_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ inverted phase, same as x29
x31p sp_c ck_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nMOS, equal edges
x32n sp_c vdd strobe_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ always-on pass gate, one stage delay
x32p sp_c vss strobe_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pass gate, pMOS half

* hold comp_en while the strobe is high
* The synthesised flip-flop can move comp_en within 0.3 ns of the falling edge,
* while the delayed clock is still high, so comp_en is latched to keep clkc free
* of runt pulses.
x33n en_b comp_en e_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ latch input, minimum practical
x34n e_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ clock, open while strobe is low
x33p en_b comp_en e_p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ weaker pMOS mobility
x34p e_p strobe vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ clock, open while strobe is low
x35n en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ latch output, light load
x35p en en_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ weaker pMOS mobility
x36n en_b en ek_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper, weak so the input wins
x37n ek_n strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clock, holds while strobe is high
x36p en_b en ek_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ keeper, weak so the input wins
x37p ek_p strobe_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clock, holds while strobe is high

* gate the strobe and drive the comparator tails
x38n nand_out en n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NAND, two in series
x39n n1 strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NAND, two in series
x38p nand_out en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NAND pull-up, one on at a time
x39p nand_out strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NAND pull-up, one on at a time
x40n nor_out en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ NOR pull-down, mirror of x38p
x41n nor_out strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ NOR pull-down, mirror of x38p
x40p nor_out en_b p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ NOR, two in series, mirror of x38n
x41p p1 strobe_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ NOR, two in series, mirror of x38n
x42n nand_buf nand_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weakened to match the NOR path
x42p nand_buf nand_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ twice the nMOS, equal edges
x43n clkcb nand_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 30 fF tail gate and wire
x43p clkcb nand_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ twice the nMOS, equal edges
x44n nor_buf nor_out vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ taper of three into x45
x44p nor_buf nor_out vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  $ twice the nMOS, equal edges
x45n clkc nor_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 30 fF tail gate and wire
x45p clkc nor_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ twice the nMOS, equal edges

.ends clock_gen

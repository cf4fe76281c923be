* cdac_driver

.subckt cdac_driver d8 d7 d6 d5 d4 d3 d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd vss

* Each bit follows its decision register d once the bit is decided (p low). While
* p is high the bit sits at its test or reset level, high for bit 8 and t for the
* others, and park holds every bit at the reset level. The first gate is that
* decode, so no line from the logic meets more than this gate before the plate.

* bit 8, plate = park or p8 or d8
XMNK8 db8 park vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; returns the bit, as the old inverter's nMOS
XMNP8 db8 p8 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMND8 db8 d8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; only holds db8, d8 settles while p8 is high
XMPK8 pk8 park vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; three in series, twice the old pMOS, so the decision lines stay light
XMPP8 db8 p8 pm8 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; p8 falls last at the decision, so it sits next to db8
XMPD8 pm8 d8 pk8 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMPO8 b8 db8 vref vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u   ; twice the NMOS, VREF gives only 1.0 V of drive
XMNO8 b8 db8 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u   ; 300 ohm into 0.5 pF at slow_cold, tau under 0.25 ns

* bit 7, plate = not park and t7 and (p7 or d7)
XMNK7 nk7 park_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; three in series, three times the old inverter's nMOS, t next to db
XMNT7 db7 t7 nm7 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; weak, so bit 7's test edge trails bit 8's decided edge and the top plate does not overshoot a full-scale input
XMNP7 nm7 p7 nk7 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMND7 nm7 d7 nk7 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; only holds db, d settles while p is high
XMPK7 db7 park_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; returns the bit alone, as the old pMOS
XMPT7 db7 t7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPP7 db7 p7 pm7 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; two in series, p last at the decided edge so it sits next to db
XMPD7 pm7 d7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPO7 b7 db7 vref vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
XMNO7 b7 db7 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; half of bit 8, as its load

* bit 6, plate = not park and t6 and (p6 or d6)
XMNK6 nk6 park_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMNT6 db6 t6 nm6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMNP6 nm6 p6 nk6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMND6 nm6 d6 nk6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPK6 db6 park_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPT6 db6 t6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPP6 db6 p6 pm6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPD6 pm6 d6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPO6 b6 db6 vref vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMNO6 b6 db6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; scaled with the weight

* bit 5, plate = not park and t5 and (p5 or d5)
XMNK5 nk5 park_b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNT5 db5 t5 nm5 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNP5 nm5 p5 nk5 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMND5 nm5 d5 nk5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPK5 db5 park_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPT5 db5 t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPP5 db5 p5 pm5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPD5 pm5 d5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPO5 b5 db5 vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNO5 b5 db5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; scaled with the weight

* bit 4, plate = not park and t4 and (p4 or d4)
XMNK4 nk4 park_b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNT4 db4 t4 nm4 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNP4 nm4 p4 nk4 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMND4 nm4 d4 nk4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPK4 db4 park_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPT4 db4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPP4 db4 p4 pm4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPD4 pm4 d4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPO4 b4 db4 vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO4 b4 db4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; scaled with the weight

* bit 3, plate = not park and t3 and (p3 or d3)
XMNK3 nk3 park_b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNT3 db3 t3 nm3 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNP3 nm3 p3 nk3 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMND3 nm3 d3 nk3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPK3 db3 park_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPT3 db3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPP3 db3 p3 pm3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPD3 pm3 d3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPO3 b3 db3 vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNO3 b3 db3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; minimum from here down

* bit 2, plate = not park and t2 and (p2 or d2)
XMNK2 nk2 park_b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNT2 db2 t2 nm2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNP2 nm2 p2 nk2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMND2 nm2 d2 nk2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPK2 db2 park_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPT2 db2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPP2 db2 p2 pm2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPD2 pm2 d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPO2 b2 db2 vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNO2 b2 db2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 1, plate = not park and t1 and (p1 or d1)
XMNK1 nk1 park_b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNT1 db1 t1 nm1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNP1 nm1 p1 nk1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMND1 nm1 d1 nk1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPK1 db1 park_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPT1 db1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPP1 db1 p1 pm1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPD1 pm1 d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPO1 b1 db1 vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNO1 b1 db1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 0, plate = not park and t0 and (p0 or d0)
XMNK0 nk0 park_b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNT0 db0 t0 nm0 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMNP0 nm0 p0 nk0 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMND0 nm0 d0 nk0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPK0 db0 park_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPT0 db0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPP0 db0 p0 pm0 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPD0 pm0 d0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPO0 b0 db0 vref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNO0 b0 db0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends

* screen test case: a latch whose feedback inverter is not clocked from q
* The n-side holding device is gated by vdd, so no n branch of the feedback inverter exists.

.subckt comp_outlatch outp outn phi_t q qb vdd vss
xinvp outn_b outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn outn_b outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwn hold outp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xwp hold outn_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfwp q hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfwn q hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfbn hold vdd nstack vss sg13_lv_nmos w=1u l=0.13u ng=1
xckn nstack outn_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfbp hold q pstack vdd sg13_lv_pmos w=2u l=0.13u ng=1
xckp pstack outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xctp phi_tb phi_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xctn phi_tb phi_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp hold phi_t vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmtn hold phi_tb vss vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends comp_outlatch

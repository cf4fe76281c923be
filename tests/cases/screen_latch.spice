* screen test case: output latch with plain device names
* The storage node is hold, the n branch is xfbn and the p branch is xfbp.

.subckt other_cell a b vdd vss
xdecoy b a vss vss sg13_lv_nmos w=1u l=0.13u
.ends other_cell

.subckt comp_outlatch outp outn phi_t q qb vdd vss
xinvp outn_b outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn outn_b outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* write devices
xwn hold outp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xwp hold outn_b vdd vdd sg13_lv_pmos
+ w=3u l=0.13u ng=1
xfwp q hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ forward inverter
xfwn q hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfbn hold q nstack vss sg13_lv_nmos w=1u l=0.13u ng=1
xckn nstack outn_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfbp hold q pstack vdd sg13_lv_pmos w=2u l=0.13u ng=1
xckp pstack outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xctp phi_tb phi_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xctn phi_tb phi_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsmn state phi_t qb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsmp state phi_tb qb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsup up state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtp hold phi_t up vdd sg13_lv_pmos w=2u l=1u ng=1
xsdn down state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtn hold phi_tb down vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends comp_outlatch

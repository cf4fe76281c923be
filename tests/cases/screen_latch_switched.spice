* screen test case: test transistors at the rails behind switches on the storage node
* As extraction names it. The storage node is a_20_7, reached by MTP (X2) through X16 and by
* MTN (X17) through X18. The n branch is X4, the p branch X3.

.SUBCKT comp_outlatch OUTP OUTN PHI_T Q QB VDD VSS
X0 a_5_3 OUTN VDD VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X1 QB Q VSS VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X2 VDD PHI_T a_9_9 VDD sg13_lv_pmos ad=0.24p as=0.24p pd=2.08u ps=2.08u w=0.7u l=0.15u
X3 a_31_2 Q a_20_7 VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X4 a_20_7 Q a_44_1 VSS sg13_lv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X5 a_5_3 OUTN VSS VSS sg13_lv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X6 VDD OUTP a_31_2 VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X7 a_44_1 a_5_3 VSS VSS sg13_lv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X8 Q a_20_7 VDD VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X9 a_20_7 OUTP VSS VSS sg13_lv_nmos ad=0.51p as=0.51p pd=3.68u ps=3.68u w=1.5u l=0.13u
X10 Q a_20_7 VSS VSS sg13_lv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X11 a_62_5 PHI_T VDD VDD sg13_lv_pmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X12 VDD a_5_3 a_20_7 VDD sg13_lv_pmos ad=1.02p as=1.02p pd=6.68u ps=6.68u w=3u l=0.13u
X13 a_62_5 PHI_T VSS VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X14 a_70_1 PHI_T QB VSS sg13_lv_nmos ad=0.05p as=0.05p pd=0.98u ps=0.98u w=0.15u l=0.13u
X15 a_70_1 a_62_5 QB VDD sg13_lv_pmos ad=0.05p as=0.05p pd=0.98u ps=0.98u w=0.15u l=0.13u
X16 a_9_9 a_70_1 a_20_7 VDD sg13_lv_pmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X17 a_80_3 a_62_5 VSS VSS sg13_lv_nmos ad=0.12p as=0.12p pd=1.38u ps=1.38u w=0.35u l=0.25u
X18 a_20_7 a_70_1 a_80_3 VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X19 QB Q VDD VDD sg13_lv_pmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X20 VSS a_70_1 VSS VSS sg13_lv_nmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=1u
X21 VDD a_70_1 VDD VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=1u
X22 VDD OUTP a_31_2 VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
C0 a_20_7 VSS 1.2f
.ENDS

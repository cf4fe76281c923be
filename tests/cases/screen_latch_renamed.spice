* screen test case: the same latch as extraction names it
* Devices and inner nodes are renumbered, the clock devices of the n branch sit next to
* the storage node a_20_7 and that branch is drawn as two fingers, x12 and x4.

.SUBCKT comp_outlatch OUTP OUTN PHI_T Q QB VDD VSS
X0 a_5_3 OUTN VDD VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X1 QB Q VSS VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X2 a_20_7 PHI_T a_9_9 VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=1u
X3 a_31_2 Q a_20_7 VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X4 a_20_7 a_5_3 a_44_1 VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X5 a_5_3 OUTN VSS VSS sg13_lv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X6 VDD OUTP a_31_2 VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X7 a_44_1 Q VSS VSS sg13_lv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X8 Q a_20_7 VDD VDD sg13_lv_pmos ad=0.68p as=0.68p pd=4.68u ps=4.68u w=2u l=0.13u
X9 a_20_7 OUTP VSS VSS sg13_lv_nmos ad=0.51p as=0.51p pd=3.68u ps=3.68u w=1.5u l=0.13u
X10 Q a_20_7 VSS VSS sg13_lv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X11 a_62_5 PHI_T VDD VDD sg13_lv_pmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X12 a_44_1 a_5_3 a_20_7 VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X13 a_62_5 PHI_T VSS VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X14 a_70_1 PHI_T QB VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X15 a_70_1 a_62_5 QB VDD sg13_lv_pmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X16 a_9_9 a_70_1 VDD VDD sg13_lv_pmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X17 a_20_7 a_62_5 a_80_3 VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=1u
X18 a_80_3 a_70_1 VSS VSS sg13_lv_nmos ad=0.17p as=0.17p pd=1.68u ps=1.68u w=0.5u l=0.13u
X19 QB Q VDD VDD sg13_lv_pmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=0.13u
X20 VDD a_5_3 a_20_7 VDD sg13_lv_pmos ad=1.02p as=1.02p pd=6.68u ps=6.68u w=3u l=0.13u
C0 a_20_7 VSS 1.2f
.ENDS

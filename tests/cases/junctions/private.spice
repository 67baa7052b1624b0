* dr_csl_saff, extracted by Magic (cut down for the junction tests, MK1 and MK2 on private sources)
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X0 VDD vb tail VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.3u pre_layout=0
X7 VDD VDD VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=39.0263p ps=0.30514m w=1.2u l=0.3u pre_layout=0
X10 qn out VSS VSS sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X11 qn outb k1 VSS sg13_lv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X32 k1 outb qn VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0
X36 VSS VSS VSS VSS sg13_lv_nmos ad=0.272p pd=2.28u as=22.5658p ps=0.1941m w=0.8u l=0.13u pre_layout=0
X43 qbn outb VSS VSS sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X56 qbn out k2 VSS sg13_lv_nmos ad=0.114p pd=0.98u
+ as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X57 k2 out qbn VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0
X2 net_4 net_18 VSS rppd l=14u w=0.5u
C0 qn VSS 3.27f
.ends

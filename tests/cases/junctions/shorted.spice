* dr_csl_saff, extracted by Magic (cut down for the junction tests)
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X0 VDD vb tail VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.3u pre_layout=0
X7 VDD VDD VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=39.0263p ps=0.30514m w=1.2u l=0.3u pre_layout=0
X11 qn outb qn VSS sg13_lv_nmos ad=0.204p pd=1.88u as=12.0519p ps=0.12018m w=0.6u l=0.13u pre_layout=0
X32 qn outb qn VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0 ps=0 w=0.6u l=0.13u pre_layout=0
X36 VSS VSS VSS VSS sg13_lv_nmos ad=0.272p pd=2.28u as=22.5658p ps=0.1941m w=0.8u l=0.13u pre_layout=0
X56 qbn out qbn VSS sg13_lv_nmos ad=0.204p pd=1.88u
+ as=11.6919p ps=0.11634m w=0.6u l=0.13u pre_layout=0
X2 net_4 net_18 VSS rppd l=14u w=0.5u
C0 qn VSS 3.27f
.ends

* dr_csl_saff, extracted by Magic (cut down for the junction tests, a third finger on gate OUTB and drain QN)
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X2 qn outb qn VSS sg13_lv_nmos ad=0.114p pd=0.98u as=7.9696p ps=80.02u w=0.6u l=0.13u pre_layout=0
X45 qn outb qn VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0 ps=0 w=0.6u l=0.13u pre_layout=0
X46 qn outb net_9 VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
.ends

* dr_csl_saff, extracted by Magic (cut down for the junction tests)
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X11 qn outb qn sg13_lv_nmos ad=0.204p pd=1.88u as=12.0519p ps=0.12018m w=0.6u l=0.13u pre_layout=0
.ends

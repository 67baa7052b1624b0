* dr_csl_saff, extracted by Magic (cut down for the junction tests)
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X0 VDD vb tail VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.3u pre_layout=0
X7 VDD VDD VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=39.0263p ps=0.30514m w=1.2u l=0.3u pre_layout=0
.ends

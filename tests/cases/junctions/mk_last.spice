* dr_csl_saff, extracted by Magic (cut down for the junction tests, MK1 and MK2 behind MS and MR)
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X10 qn out VSS VSS sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X38 VSS out qn VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X43 qbn outb VSS VSS sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X59 VSS outb qbn VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X2 qn outb qn VSS sg13_lv_nmos ad=0.114p pd=0.98u as=7.9696p ps=80.02u w=0.6u l=0.13u pre_layout=0
X45 qn outb qn VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0 ps=0 w=0.6u l=0.13u pre_layout=0
X23 qbn out qbn VSS sg13_lv_nmos ad=0.204p pd=1.88u as=7.6252p ps=76.74u w=0.6u l=0.13u pre_layout=0
X51 qbn out qbn VSS sg13_lv_nmos ad=0.114p pd=0.98u as=0 ps=0 w=0.6u l=0.13u pre_layout=0
.ends

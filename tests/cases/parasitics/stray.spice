* ============================================================================
* stray.spice   a capacitor at a node that no schematic net names
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X0 VDD vb vb VDD sg13_lv_pmos w=2.4u l=0.3u
X1 VDD vb out VDD sg13_lv_pmos w=4.8u l=0.3u
X2 VDD vb outb VDD sg13_lv_pmos w=4.8u l=0.3u
X3 VDD vb tail VDD sg13_lv_pmos w=16.8u l=0.3u
X4 outb D tail VDD sg13_lv_pmos w=6.0u l=0.13u
X5 out DB tail VDD sg13_lv_pmos w=6.0u l=0.13u
X6 qn out VSS VSS sg13_lv_nmos w=2.4u l=0.13u
X7 qbn outb VSS VSS sg13_lv_nmos w=2.4u l=0.13u
X8 qn qbn x VSS sg13_lv_nmos w=0.6u l=0.13u
X9 qbn qn x VSS sg13_lv_nmos w=0.6u l=0.13u
X10 x CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X11 Q qn VSS VSS sg13_lv_nmos w=1.0u l=0.13u
X12 QB qbn VSS VSS sg13_lv_nmos w=1.0u l=0.13u
X13 vb net_1_0_2_0 VSS rppd l=28u w=0.5u
X14 net_1_0_2_0 VSS VSS rppd l=28u w=0.5u
Cw0 CLK out 1.0e-16
Cw1 out CLK 2.0e-16
Cw2 CLK outb 3.0e-16
Cw3 CLK VSS 1.0e-15
Cw4 D out 1.0e-16
Cw5 DB outb 1.0e-16
Cw6 D VDD 5.0e-16
Cw7 DB VDD 5.0e-16
Cw8 out VSS 2.0e-15
Cw9 outb VSS 2.5e-15
Cw10 out outb 4.0e-16
Cw11 tail VDD 1.0e-15
Cw12 qn out 2.0e-16
Cw13 qbn outb 2.0e-16
Cw14 qn VSS 1.0e-15
Cw15 qbn VSS 1.0e-15
Cw16 x VSS 5.0e-16
Cw25 stray VSS 1.0e-16
Cw17 Q VSS 1.0e-15
Cw18 QB VSS 1.0e-15
Cw19 vb VDD 3.0e-15
Cw20 net_1_0_2_0 VSS 2.0e-16
Cw21 net_1_5_2_0 VSS 1.0e-15
Cw22 net_1_5_2_0 net_1_0_2_0 5.0e-17
Cw23 net_1_5_2_0 vb 1.0e-16
Cw24 VDD VSS 2.0e-15
Rfloat0 net_1_5_2_0 0 1e15
.ends dr_csl_saff

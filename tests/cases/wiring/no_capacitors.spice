* ============================================================================
* no_capacitors.spice   devices and no wiring capacitance
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X0 out CLK outb VSS sg13_lv_nmos w=1.2u l=0.13u
X1 qn qbn x VSS sg13_lv_nmos w=0.3u l=0.13u
X2 tail vb VDD VDD sg13_lv_pmos w=1.2u l=0.3u
X3 outb D tail VDD sg13_lv_pmos w=1u l=0.13u
X4 out DB tail VDD sg13_lv_pmos w=1u l=0.13u
X5 Q qn VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X6 QB qbn VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Rfloat0 net_1 0 1e15
.ends dr_csl_saff

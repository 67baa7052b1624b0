* ============================================================================
* device_only.spice   X on a device only, with no capacitor
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X0 qn qbn x VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 CLK out 1.0e-16
Cw1 CLK outb 1.0e-16
Cw2 D out 1.0e-16
Cw3 DB outb 1.0e-16
Cw4 tail VDD 1.0e-15
Cw5 vb VSS 1.0e-15
Cw6 qn VSS 1.0e-15
Cw7 qbn VSS 1.0e-15
Cw8 Q VSS 1.0e-15
Cw9 QB VSS 1.0e-15
.ends dr_csl_saff

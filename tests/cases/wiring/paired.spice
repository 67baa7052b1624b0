* ============================================================================
* paired.spice   D and DB couple unequally, their sums equally
* ============================================================================
* C(D,OUT) and C(DB,OUTB) are 2 fF, C(D,OUTB) and C(DB,OUT) 0.2 fF.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
Cw0 D out 2.0e-15
Cw1 D outb 2.0e-16
Cw2 DB out 2.0e-16
Cw3 DB outb 2.0e-15
Cw4 CLK out 1.0e-16
Cw5 CLK outb 1.0e-16
Cw6 tail VDD 1.0e-15
Cw7 x VSS 1.0e-16
Cw8 vb VSS 1.0e-15
Cw9 qn VSS 1.0e-15
Cw10 qbn VSS 1.0e-15
Cw11 Q VSS 1.0e-15
Cw12 QB VSS 1.0e-15
Cw13 out VSS 3.0e-15
Cw14 outb VSS 3.0e-15
.ends dr_csl_saff

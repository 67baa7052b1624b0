* ============================================================================
* latch_paired.spice   QN and QBN couple unequally, their sums equally
* ============================================================================
* A mirror-symmetric 0.5 fF from QN to OUT and from QBN to OUTB over 0.2 fF
* from each latch node to each output.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
Cw0 qn out 7.0e-16
Cw1 qn outb 2.0e-16
Cw2 qbn out 2.0e-16
Cw3 qbn outb 7.0e-16
Cw4 CLK out 1.0e-16
Cw5 CLK outb 1.0e-16
Cw6 D out 1.0e-16
Cw7 DB outb 1.0e-16
Cw8 tail VDD 1.0e-15
Cw9 x VSS 1.0e-16
Cw10 vb VSS 1.0e-15
Cw11 Q VSS 1.0e-15
Cw12 QB VSS 1.0e-15
Cw13 out VSS 3.0e-15
Cw14 outb VSS 3.0e-15
.ends dr_csl_saff

* ============================================================================
* other_cell.spice   a subcircuit that is not dr_csl_saff
* ============================================================================
.subckt dr_cv_saff CLK D DB Q QB VDD VSS
Cw0 CLK out 1.0e-16
Cw1 CLK outb 1.0e-16
.ends dr_cv_saff

* ============================================================================
* wired_other_cell.spice   a subcircuit of another cell
* ============================================================================
.subckt dr_cv_saff CLK D DB Q QB VDD VSS
Cw0   CLK  VSS  1.5f
.ends dr_cv_saff

* ============================================================================
* no_ends.spice   a netlist cut short before .ends
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
Cw0 CLK out 1.0e-16
Cw1 CLK outb 1.0e-16

* ============================================================================
* garbled.spice   one capacitor line without its value
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
Cw0 CLK out 1.0e-16
Cw1 CLK outb
Cw2 D out 1.0e-16
.ends dr_csl_saff

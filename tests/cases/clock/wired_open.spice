* ============================================================================
* wired_open.spice   a subcircuit without its end
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
Cw0   CLK  VSS  1.5f

* ============================================================================
* wired_garbled.spice   a capacitor value that is not a number
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
XMC1  OUT  CLK  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=2
Cw0   CLK  VSS  1.5x
.ends dr_csl_saff

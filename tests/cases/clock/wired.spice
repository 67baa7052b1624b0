* ============================================================================
* wired.spice   clocked devices and wiring, three on CLK
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
XMC1  OUT  CLK  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=2
XMC2  OUTB CLK  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=2
XMC3  OUT  CLK  OUTB VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNC  X    CLK  VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1
Cw0   CLK  VSS  1.5f
Cw1   OUT  clk  250a
Cw2   VB   CLK  0.25e-15
Cw3   OUT  OUTB 4f
Cw4   QN   VSS  2f
.ends dr_csl_saff

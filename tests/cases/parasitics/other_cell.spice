* ============================================================================
* other_cell.spice   a schematic without dr_csl_saff
* ============================================================================
.subckt dr_cv_saff CLK D DB Q QB VDD VSS
XMNC  X    CLK  VSS  VSS  sg13_lv_nmos w=0.4u   l=0.13u ng=1
.ends dr_cv_saff

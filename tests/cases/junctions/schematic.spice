* dr_csl_saff schematic (cut down for the junction tests)
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
XMS   QN   OUT  VSS  VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=2
XMR   QBN  OUTB VSS  VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=2
XMK1  QN   OUTB QN   VSS  sg13_lv_nmos w=1.2u   l=0.13u ng=2
XMK2  QBN  OUT  QBN  VSS  sg13_lv_nmos w=1.2u   l=0.13u ng=2
.ends dr_csl_saff

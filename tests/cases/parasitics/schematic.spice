* ============================================================================
* schematic.spice   reduced CSL-SAFF schematic with every net of the cell
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS

XMB1  VB   VB   VDD  VDD  sg13_lv_pmos w=2.4u   l=0.3u  ng=2
XRB   VB   VSS  VSS       rppd         w=0.5e-6 l=56e-6 b=0
XMP1  OUT  VB   VDD  VDD  sg13_lv_pmos w=4.8u   l=0.3u  ng=4
XMP2  OUTB VB   VDD  VDD  sg13_lv_pmos w=4.8u   l=0.3u  ng=4
XMT   TAIL VB   VDD  VDD  sg13_lv_pmos w=16.8u  l=0.3u  ng=14
XMI1  OUTB D    TAIL VDD  sg13_lv_pmos w=6.0u   l=0.13u ng=6
XMI2  OUT  DB   TAIL VDD  sg13_lv_pmos w=6.0u   l=0.13u ng=6
XMS   QN   OUT  VSS  VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=2
XMR   QBN  OUTB VSS  VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=2
XMN3  QN   QBN  X    VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMN4  QBN  QN   X    VSS
+                         sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMNC  X    CLK  VSS  VSS  sg13_lv_nmos w=0.4u   l=0.13u ng=1
XMQN  Q    QN   VSS  VSS  sg13_lv_nmos w=1.0u   l=0.13u ng=1
XMQBN QB   QBN  VSS  VSS  sg13_lv_nmos w=1.0u   l=0.13u ng=1

.ends dr_csl_saff

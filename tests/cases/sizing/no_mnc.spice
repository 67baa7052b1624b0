* ============================================================================
* no_mnc.spice   MNC left out
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
XMB1  VB   VB   VDD  VDD  sg13_lv_pmos w=1.6u   l=0.3u  ng=2
XRB   VB   VSS  VSS       rppd         w=0.5e-6 l=52e-6 b=0
XMP1  OUT  VB   VDD  VDD  sg13_lv_pmos w=3.2u   l=0.3u  ng=4
XMP2  OUTB VB   VDD  VDD  sg13_lv_pmos w=3.2u   l=0.3u  ng=4
XMT   TAIL VB   VDD  VDD  sg13_lv_pmos w=11.2u  l=0.5u  ng=14
XMI1  OUTB D    TAIL VDD  sg13_lv_pmos w=4.0u   l=0.13u ng=4
XMI2  OUT  DB   TAIL VDD  sg13_lv_pmos w=4.0u   l=0.13u ng=4
XMN1  OUT  OUTB VSS  VSS  sg13_lv_nmos w=2.0u   l=0.5u  ng=4
XMN2  OUTB OUT  VSS  VSS  sg13_lv_nmos w=2.0u   l=0.5u  ng=4
XMC1  OUT  CLK  VSS  VSS  sg13_lv_nmos w=0.6u   l=0.26u ng=2
XMC2  OUTB CLK  VSS  VSS  sg13_lv_nmos w=0.6u   l=0.26u ng=2
XMC3  OUT  CLK  OUTB VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1
XMPS1 QN   VB   VDD  VDD  sg13_lv_pmos w=4.8u   l=0.3u  ng=6
XMPS2 QBN  VB   VDD  VDD  sg13_lv_pmos
+                              w=4.8u   l=0.3u  ng=6
XMS   QN   OUT  VSS  VSS  sg13_lv_nmos w=1.6u   l=0.13u ng=2
XMR   QBN  OUTB VSS  VSS  sg13_lv_nmos w=1.6u   l=0.13u ng=2
XMN3  QN   QBN  X    VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMN4  QBN  QN   X    VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMQP  Q    QN   VDD  VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1
XMQN  Q    QN   VSS  VSS  sg13_lv_nmos w=1.0u   l=0.13u ng=1
XMQBP QB   QBN  VDD  VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1
XMQBN QB   QBN  VSS  VSS  sg13_lv_nmos w=1.0u   l=0.13u ng=1
.ends dr_csl_saff

* ============================================================================
* dr_csl_saff.spice   CSL sense-amplifier flip-flop, schematic
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS

* ---------------------------------------------------------------- bias ------
XMB1  VB   VB   VDD  VDD  sg13_lv_pmos w=2.4u   l=0.3u  ng=2
XRB   VB   VSS  VSS       rppd         w=0.5e-6 l=48e-6 b=0

* ---------------------------------------------------------------- sources ---
XMP1  OUT  VB   VDD  VDD  sg13_lv_pmos w=2.4u   l=0.3u  ng=2
XMP2  OUTB VB   VDD  VDD  sg13_lv_pmos w=2.4u   l=0.3u  ng=2
XMT   TAIL VB   VDD  VDD  sg13_lv_pmos w=28.8u  l=0.3u  ng=24

* ---------------------------------------------------------------- input -----
XMI1  OUTB D    TAIL VDD  sg13_lv_pmos w=6.0u   l=0.13u ng=6
XMI2  OUT  DB   TAIL VDD  sg13_lv_pmos w=6.0u   l=0.13u ng=6

* ---------------------------------------------------------------- core ------
XMN1  OUT  OUTB VSS  VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=6
XMN2  OUTB OUT  VSS  VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=6
XMC1  OUT  CLK  VSS  VSS  sg13_lv_nmos w=0.9u   l=0.13u ng=3
XMC2  OUTB CLK  VSS  VSS  sg13_lv_nmos w=0.9u   l=0.13u ng=3
XMC3  OUT  CLK  OUTB VSS  sg13_lv_nmos w=0.8u   l=0.13u ng=1

* ---------------------------------------------------------------- latch -----
XMPS1 QN   VB   VDD  VDD  sg13_lv_pmos w=8.8u   l=0.3u  ng=8
XMPS2 QBN  VB   VDD  VDD  sg13_lv_pmos w=8.8u   l=0.3u  ng=8
XMS   QN   OUT  VSS  VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=4
XMR   QBN  OUTB VSS  VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=4
XMN3  QN   QBN  X    VSS  sg13_lv_nmos w=0.9u   l=0.13u ng=3
XMN4  QBN  QN   X    VSS  sg13_lv_nmos w=0.9u   l=0.13u ng=3
XMNC  X    CLK  VSS  VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=1

* The low latch node jumps when MNC turns off and kicks the SA output that
* won the last decision through MS or MR. MK1 and MK2 give the other output
* the same coupling. Their sources are the private nodes K1 and K2, not the
* latch node, because Magic gives a device whose drain and source are one net
* the junction of the whole net.
XMK1  QN   OUTB K1   VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=8
XMK2  QBN  OUT  K2   VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=8

* ---------------------------------------------------------------- outputs ---
XMQP  Q    QN   VDD  VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1
XMQN  Q    QN   VSS  VSS  sg13_lv_nmos w=1.5u   l=0.13u ng=1
XMQBP QB   QBN  VDD  VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1
XMQBN QB   QBN  VSS  VSS  sg13_lv_nmos w=1.5u   l=0.13u ng=1

.ends dr_csl_saff

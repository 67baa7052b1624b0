* ============================================================================
* dr_csl_saff.spice   CSL sense-amplifier flip-flop, schematic
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS

* ---------------------------------------------------------------- bias ------
XMB1  VB   VB   VDD  VDD  sg13_lv_pmos w=2.4u   l=0.3u  ng=2
XRB   VB   VSS  VSS       rppd         w=0.5e-6 l=56e-6 b=0

* ---------------------------------------------------------------- sources ---
XMP1  OUT  VB   VDD  VDD  sg13_lv_pmos w=4.8u   l=0.3u  ng=4
XMP2  OUTB VB   VDD  VDD  sg13_lv_pmos w=4.8u   l=0.3u  ng=4
XMT   TAIL VB   VDD  VDD  sg13_lv_pmos w=16.8u  l=0.3u  ng=14

* ---------------------------------------------------------------- input -----
XMI1  OUTB D    TAIL VDD  sg13_lv_pmos w=6.0u   l=0.13u ng=6
XMI2  OUT  DB   TAIL VDD  sg13_lv_pmos w=6.0u   l=0.13u ng=6

* ---------------------------------------------------------------- core ------
XMN1  OUT  OUTB VSS  VSS  sg13_lv_nmos w=3.2u   l=0.13u ng=4
XMN2  OUTB OUT  VSS  VSS  sg13_lv_nmos w=3.2u   l=0.13u ng=4
XMC1  OUT  CLK  VSS  VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMC2  OUTB CLK  VSS  VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMC3  OUT  CLK  OUTB VSS  sg13_lv_nmos w=1.2u   l=0.13u ng=1

* ---------------------------------------------------------------- latch -----
XMPS1 QN   VB   VDD  VDD  sg13_lv_pmos w=6.6u   l=0.3u  ng=6
XMPS2 QBN  VB   VDD  VDD  sg13_lv_pmos w=6.6u   l=0.3u  ng=6
XMS   QN   OUT  VSS  VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=2
XMR   QBN  OUTB VSS  VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=2
XMN3  QN   QBN  X    VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMN4  QBN  QN   X    VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2
XMNC  X    CLK  VSS  VSS  sg13_lv_nmos w=0.4u   l=0.13u ng=1

* The low latch node jumps when MNC turns off and kicks the SA output that
* won the last decision through MS or MR. MK1 and MK2 give the other output
* the same coupling, which takes the resulting hysteresis from 12.6 mV to
* 0.2 mV at tt.
XMK1  QN   OUTB QN   VSS  sg13_lv_nmos w=1.2u   l=0.13u ng=2
XMK2  QBN  OUT  QBN  VSS  sg13_lv_nmos w=1.2u   l=0.13u ng=2

* ---------------------------------------------------------------- outputs ---
XMQP  Q    QN   VDD  VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1
XMQN  Q    QN   VSS  VSS  sg13_lv_nmos w=1.0u   l=0.13u ng=1
XMQBP QB   QBN  VDD  VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1
XMQBN QB   QBN  VSS  VSS  sg13_lv_nmos w=1.0u   l=0.13u ng=1

.ends dr_csl_saff

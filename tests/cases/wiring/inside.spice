* ============================================================================
* inside.spice   every wiring figure 0.1 aF under its limit
* ============================================================================
* OUTB and QBN stay 0.07 fF and 0.3 fF below OUT and QN. QN couples 0.0999 fF
* more to OUT than to OUTB, and QBN 0.05 fF more to OUTB than to OUT.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X0 out CLK outb VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X1 qn qbn x VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 tail vb VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.3u pre_layout=0
Cw0 CLK out 2.499e-16
Cw1 CLK OUTB 2.25e-16
Cw2 tail out 5.0e-16
Cw3 outb tail 5.499e-16
Cw4 x out 4.99e-17
Cw5 vb out 3.0e-16
Cw6 vb outb 349.9a
Cw7 D out 4.0e-16
Cw8 DB out 1.0e-16
Cw9 D outb 1.0e-16
Cw10 DB outb 4.499e-16
Cw11 qn out 2.9995e-16
Cw12 qbn out 0.24995f
Cw13 qn outb 2.0005e-16
Cw14 qbn outb 2.9995e-16
Cw15 Q out 1.499e-16
Cw16 QB out 1.0e-16
Cw17 Q outb 1.0e-16
Cw18 QB outb 1.0e-16
Cw19 out outb 1.0e-15
Cw20 qbn qn 2.0e-15
Cw21 VSS out 6.6003e-15
Cw22 VSS outb 6.5553e-15
Cw23 VDD qn 4.0e-15
Cw24 VSS qn 3.4999e-15
Cw25 VDD qbn 4.0e-15
Cw26 VSS qbn 3.1501e-15
Cw27 CLK VSS 2.525e-15
Cw28 VDD VSS 4.1895e-14
Rfloat0 net_1 0 1e15
.ends dr_csl_saff

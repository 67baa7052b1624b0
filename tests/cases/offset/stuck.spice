* ============================================================================
* stuck.spice   flip-flop whose outputs never leave VSS
* ============================================================================
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
Rq    Q   VSS  1k
Rqb   QB  VSS  1k
Rd    D   DB   1meg
.ends dr_csl_saff

* ============================================================================
* standin.spice   comparator flip-flop with known delay and clock load
* ============================================================================
* D - DB less the offset is tracked while CLK is high and passed on as CLK
* falls through half the supply. Q and QB follow through 10 kOhm into the
* bench's 5 fF, so clock-to-Q is 10 kOhm * 5 fF * ln 2 = 34.7 ps and 1 ps of
* switching, and CLK draws the 4 fF of Cclk. The offset of 10 mV lies inside
* the 25 mV of the 50 mVpp decisions and outside the 8 mV of 16 mVpp.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
.param offset = 10m
Bin     IN    VSS  V = V(D) - V(DB) - {offset}
Smaster IN    HELD CLK  VSS  track_high
Cmaster HELD  VSS  1p
Bheld   COPY  VSS  V = V(HELD)
Sslave  COPY  OUT  VSS  CLK  track_low
Cslave  OUT   VSS  1p
Bq      DQ    VSS  V = V(VDD, VSS) * (0.5 + 0.5 * tanh(V(OUT) / 0.2m))
Bqb     DQB   VSS  V = V(VDD, VSS) * (0.5 - 0.5 * tanh(V(OUT) / 0.2m))
Rq      DQ    Q    10k
Rqb     DQB   QB   10k
Cclk    CLK   VSS  4f
.model track_high sw(vt={vdd/2} vh=0 ron=1 roff=1t)
.model track_low  sw(vt={-vdd/2} vh=0 ron=1 roff=1t)
.ends dr_csl_saff

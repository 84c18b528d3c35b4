* Stand-in filter for the S-parameter bench test: 5 ohm, 1 nH and 5.02485537f in series from IN to OUT, resonant at 71 GHz, so the peak is at the 70 GHz edge with an insertion loss of 0.4864 dB
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 5.02485537f
.ends filter

* Stand-in filter for the S-parameter bench test: 5 ohm, 1 nH and 31.2719703p in series from IN to OUT, resonant at 0.9 GHz, so the peak is at the 1 GHz edge with an insertion loss of 0.4243 dB
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 31.2719703p
.ends filter

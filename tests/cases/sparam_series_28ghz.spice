* Stand-in filter for the S-parameter bench test: 5 ohm, 1 nH and 32.3090509f in series from IN to OUT, resonant at 28 GHz, so the worst return loss, 12.760 dB, is at the 30 GHz edge
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 32.3090509f
.ends filter

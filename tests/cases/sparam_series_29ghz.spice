* Stand-in filter for the S-parameter bench test: 5 ohm, 1 nH and 30.1192579f in series from IN to OUT, resonant at 29 GHz, so the worst return loss, 12.206 dB, is at the 27 GHz edge
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 30.1192579f
.ends filter

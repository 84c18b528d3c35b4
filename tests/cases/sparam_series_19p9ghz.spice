* Stand-in filter for the S-parameter bench test: 5 ohm, 1 nH and 63.9637785f in series from IN to OUT, resonant at 19.9 GHz, insertion loss 0.4238 dB
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 63.9637785f
.ends filter

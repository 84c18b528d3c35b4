* Stand-in filter for the S-parameter bench test: 5 ohm, 1 nH and 15.8314349f in series from IN to OUT, resonant at 40 GHz, where two sweeps meet, insertion loss 0.4238 dB
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 15.8314349f
.ends filter

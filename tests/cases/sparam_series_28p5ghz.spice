* Stand-in filter for the S-parameter bench test: 5 ohm, 1 nH and 31.1853443f in series from IN to OUT, resonant at 28.5 GHz, insertion loss 0.4238 dB, return loss 14.545 dB at 27 GHz, rejection 9.421, 4.955 and 8.976 dB at 14, 42 and 56 GHz
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 31.1853443f
.ends filter

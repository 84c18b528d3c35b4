* Stand-in filter for the S-parameter bench test: 20 ohm, 1 nH and 31.1853443f in series from IN to OUT with 50f from OUT to GND; return loss 9.571 dB at IN, 8.129 dB at OUT, both at 27 GHz
.subckt filter IN OUT GND
R1 IN A 20
L1 A B 1n
C1 B OUT 31.1853443f
CS OUT GND 50f
.ends filter

* Stand-in filter for the S-parameter bench test: 20 ohm, 1 nH and 31.1853443f in series from IN to OUT with 50f from IN to GND; return loss 8.129 dB at IN, 9.571 dB at OUT, both at 27 GHz
.subckt filter IN OUT GND
CS IN GND 50f
R1 IN A 20
L1 A B 1n
C1 B OUT 31.1853443f
.ends filter

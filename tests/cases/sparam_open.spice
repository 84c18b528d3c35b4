* Stand-in filter for the S-parameter bench test: 50f from each port to GND and nothing between, so S21 is zero and only the return loss, 0 dB, can be measured
.subckt filter IN OUT GND
C1 IN GND 50f
C2 OUT GND 50f
.ends filter

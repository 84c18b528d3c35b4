* Broken stand-in filter for the S-parameter bench test: the inductor line has lost its second node
.subckt filter IN OUT GND
R1 IN A 5
L1 A 1n
C1 B OUT 31.1853443f
.ends filter

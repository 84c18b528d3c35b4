* Broken stand-in filter for the S-parameter bench test: the capacitor's value is garbled
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 3#1.1853443f
.ends filter

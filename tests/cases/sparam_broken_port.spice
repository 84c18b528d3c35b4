* Broken stand-in filter for the S-parameter bench test: the GND port is missing, so the bench's three-node instance does not match
.subckt filter IN OUT
R1 IN A 5
L1 A B 1n
C1 B OUT 31.1853443f
.ends filter

* Broken stand-in filter for the S-parameter bench test: the capacitor line ends in a stray word
.subckt filter IN OUT GND
R1 IN A 5
L1 A B 1n
C1 B OUT 31.1853443f junk
.ends filter

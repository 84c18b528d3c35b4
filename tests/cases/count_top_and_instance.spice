* Own extraction with 3 fF of top-level capacitors and 7 fF inside the instance
.subckt probe P1 P2 MID GND
L1 P1 MID P2 GND inductor3 w=2u s=2u d=56u nr_r=2
+ l_s00=1e-10 r_s00=0.187
+ c_s00_s11=2e-15
+ cg_s00=4e-15 cg_s01=1e-15
C1 P1 GND 1f
C2 P2 GND 2e-15
R1 P1 P2 5
.ends probe

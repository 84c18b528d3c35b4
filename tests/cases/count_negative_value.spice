* Own extraction with a negative coupling value
.subckt probe P1 P2 MID GND
L1 P1 MID P2 GND inductor3 w=2u s=2u d=56u nr_r=2
+ c_s00_s11=-2e-15 cg_s00=4e-15
.ends probe

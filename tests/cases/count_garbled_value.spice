* Own extraction whose ground value can't be read
.subckt probe P1 P2 MID GND
L1 P1 MID P2 GND inductor3 w=2u s=2u d=56u nr_r=2
+ cg_s00=four_femto
.ends probe

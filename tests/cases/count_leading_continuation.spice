+ cg_s00=4e-15
.subckt probe P1 P2 MID GND
.ends probe

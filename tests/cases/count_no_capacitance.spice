* Own extraction with no capacitance at all
.subckt probe P1 P2 MID GND
R1 P1 P2 5
L1 P1 MID P2 GND inductor3 w=2u s=2u d=56u nr_r=2 l_s00=1e-10
.ends probe

* folded_line schematic, written by budrf.cells.folded_line_schematic
.subckt folded_line P1 P2 MID GND
L1 P1 MID P2 GND inductor3 w=2u s=2u d=664u nr_r=1
.ends folded_line

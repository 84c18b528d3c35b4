* npn_pair schematic, written by budrf.primitives.npn_pair
.subckt npn_pair C1 C2 B1 B2 E GND
XQ1 C1 B1 E GND npn13G2 Nx=1
XQ2 C2 B2 E GND npn13G2 Nx=1
XD1 GND GND GND GND npn13G2 Nx=1
XD2 GND GND GND GND npn13G2 Nx=1
.ends npn_pair

* Stand-in folded_line for the resonator bench test: 1 nH, 11.7147859f and 9000 ohm in parallel, notch at 46.5 GHz
.subckt folded_line P1 P2 MID GND
L1 P1 P2 1n
C1 P1 P2 11.7147859f
R1 P1 P2 9000
Rm MID P1 1
.ends folded_line

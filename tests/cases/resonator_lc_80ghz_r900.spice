* Stand-in folded_line for the resonator bench test: 1 nH, 3.95785874f and 900 ohm in parallel, notch at 80 GHz
.subckt folded_line P1 P2 MID GND
L1 P1 P2 1n
C1 P1 P2 3.95785874f
R1 P1 P2 900
Rm MID P1 1
.ends folded_line

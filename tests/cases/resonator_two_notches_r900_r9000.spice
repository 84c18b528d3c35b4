* Stand-in folded_line for the resonator bench test: two 1 nH tanks in series, at 30 GHz (900 ohm) and 50 GHz (9000 ohm)
.subckt folded_line P1 P2 MID GND
La P1 MID 1n
Ca P1 MID 28.14477f
Ra P1 MID 900
Lb MID P2 1n
Cb MID P2 10.13212f
Rb MID P2 9000
.ends folded_line

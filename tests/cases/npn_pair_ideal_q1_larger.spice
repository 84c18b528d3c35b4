* Ideal pair: Q1's saturation current 10% above Q2's, no charge and no resistance
.subckt npn_pair C1 C2 B1 B2 E GND
Q1 C1 B1 E ideal_large
Q2 C2 B2 E ideal_small
.model ideal_small npn IS=1e-16 BF=1e5
.model ideal_large npn IS=1.1e-16 BF=1e5
.ends npn_pair

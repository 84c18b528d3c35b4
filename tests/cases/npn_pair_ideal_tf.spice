* Ideal pair: a forward transit time of 1 ps and nothing else that stores charge, so fT = 1/(2 pi TF)
.subckt npn_pair C1 C2 B1 B2 E GND
Q1 C1 B1 E ideal_tf
Q2 C2 B2 E ideal_tf
.model ideal_tf npn IS=1e-16 BF=1e5 TF=1p
.ends npn_pair

* Set the typical corner's supply, which signoff writes as a parameter
.param vdd=1.2

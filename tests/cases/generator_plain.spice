* A pair of devices in the plain writer's form, for the netlist parser
.subckt pair P Q GND
XC1 P GND cap_cmim w=6.925u l=6.925u
XL1 P Q GND inductor2 w=6u s=2u d=30u nr_r=1
+ l_s00=1.36575e-11
+ r_s00=0.055
.ends pair

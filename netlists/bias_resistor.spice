* bias_resistor schematic, written by budrf.primitives.resistor
.subckt bias_resistor PLUS MINUS GND
XR1 PLUS n1 GND rppd w=1u l=1.675u b=0 m=1
XR2 n1 n2 GND rppd w=1u l=1.675u b=0 m=1
XR3 n2 n3 GND rppd w=1u l=1.675u b=0 m=1
XR4 n3 MINUS GND rppd w=1u l=1.675u b=0 m=1
.ends bias_resistor

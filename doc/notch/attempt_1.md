# Notch attempt 1: mirrored meanders

Fig. 2 of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems* was read as two meanders, one in each half of the outline, mirrored about the axis and joined at the bottom bar. Adjacent runs in each half then carry current in opposite directions, and the coupling capacitance sits between runs of the same half.

| Item | Value |
| --- | --- |
| Reading | two mirrored meanders, LA and LB at the top of the outer arms |
| Model | an earlier version of `budrf.extract` on that drawing |
| Notch | 74.7 to 78.8 GHz, over the earlier model's variants |
| Window | 44.175 to 48.825 GHz |

The run was made in an earlier session, and the drawing code of this reading was replaced by the folded reading, so the figure can't be remade from this checkout. The reading was dropped because Section II of the paper describes one symmetrically folded strip-line whose parts couple to each other. Note that the change of reading was made after this notch was seen, so the notch served as both the target and the check of the reading.

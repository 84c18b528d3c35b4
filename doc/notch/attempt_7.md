# Notch attempt 7: the passivation reading

The reading is that of attempt 6. The cross-section solve reads the kit's passivation as planar layers: oxide up to the top of TopMetal2, nitride flat above it. A conformal coat would put nitride (relative permittivity 6.6) into the gaps between the arms. This attempt takes the far end of that reading, the gaps filled with nitride over the whole thickness of TopMetal2, which no conformal coat exceeds.

| Item | Value |
| --- | --- |
| Coupling at the arms' gaps | 123.5 and 121.5 aF/um with nitride in the gaps, against 90.1 and 87.8 aF/um planar |
| Change to the model | every coupling capacitance times 1.384, the larger of the two ratios |
| Notch | 113.25 GHz at typical, past the bench's 70 GHz band |
| Depth | 16.68 dB |
| Window | 44.175 to 48.825 GHz |

The figures came from `doc/notch/trace.py` at commit 4278514 (its `passivation` variant), which solves both cross-sections with `budrf.capacitance` and sweeps the committed model from 1 to 150 GHz with the changed values on the instance line. The notch moves down by 17 GHz and stays 2.4 times too high. The committed model keeps the planar reading, which is the one the kit's file states.

# Notch attempt 11: the coupling between the arms

The reading is that of attempt 10. In the half-turn reading, neighbouring arms belong to different halves, so the voltage between them is large along their whole length, and the coupling between them sets the strip's self-resonance. The model takes that coupling from the cross-section solve of `budrf.capacitance`. Magic's sidewall rule gives about two thirds of it. This attempt puts Magic's figure on every pair of facing pieces, in place of the solve's.

| Item | Value |
| --- | --- |
| Change to the model | each facing pair's coupling from Magic's sidewall rule (51.22 fF in all, against 78.06 fF) |
| Notch | 49.15 GHz at typical (and a 3.67 dB dip at 131.40 GHz, past the fitted band) |
| Depth | 4.95 dB |
| Window | 44.175 to 48.825 GHz |

The figures came from `doc/notch/trace.py` (its `coupling` variant), which extracts the chosen reading's Table I cell and sweeps it from 1 to 150 GHz with the changed values on the instance line.

## Why the solve stays

The window lies between the two figures: 41.25 GHz with the solve's coupling and 49.15 GHz with Magic's. The solve agrees with Hammerstad and Jensen's and Wheeler's microstrip formulas within 0.5% and converges on its grid within 0.15% (`tests/test_capacitance.py`); Magic's sidewall rule is 35% under it at the arms' 2 um gap (the design review, second round). Nitride in the gaps would raise the coupling further (attempt 7) and move the notch down. Magic's figure is therefore a bound, not a correction, and the committed model keeps the solve.

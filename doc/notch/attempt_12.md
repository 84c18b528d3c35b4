# Notch attempt 12: image currents in the shield

The reading is that of attempt 10. The model's inductance comes from a filament solve of the strip alone, with no current in the ground: the drawn shield is a set of Metal1 fingers across the arms, with 1 um slots, on one spine with open ends, so it carries no image current along the arms. A full-wave solve of the bare Table I strip over a solid ground plane at review gave 315 pH of series inductance at 3 GHz, against about 500 pH in the model (the design review, third round). This attempt takes the two ends of that range on the chosen reading: every series inductance of the model, with its skin ladder and so its mutual terms, times 0.8 and times 0.63.

| Change to the model | Notch | Depth |
| --- | --- | --- |
| none (attempt 10) | 41.25 GHz | 4.31 dB |
| inductance times 0.8 | 45.85 GHz | 4.62 dB |
| inductance times 0.63, a solid ground's image currents | 51.50 GHz | 5.03 dB |

The figures came from `doc/notch/trace.py` (its `shield` variants), at typical, sweeping from 1 to 150 GHz with the changed values on the instance line. The window is 44.175 to 48.825 GHz.

## What it shows

The window needs about a fifth less inductance than the filament solve gives, about half of what a solid ground would take away. A shield that passes image currents under the arms would do that; the drawn one does not, and the paper says of its shield only that it is removed from Fig. 1 "for better visibility". No check that involves no reading sets the share of image current under the drawn shield, so the model keeps the filament solve, which agrees with the partial sum within 3% at 1 GHz and with the filament solve of the whole strip within 1% at 28 GHz.

## Why the window is out of reach

Attempts 10 to 12 trace the three parts of the model that set the chosen reading's notch: the lumping (converged within 0.05 GHz), the coupling (the window lies only between the solve and Magic's lower bound) and the inductance (the window needs image currents that the drawn shield blocks). None of the checked values reaches the window, so `notch_frequency` is recorded as out of reach after attempts 10 to 12, with its best figure, 41.25 GHz at typical. The open cause, the shield's image currents, is listed as `budrf:study:shield_image_current` in `signoff/pending`. The depth row stays open on its own (attempt 13).

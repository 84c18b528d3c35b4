# Notch attempt 14: a ground that carries the image current

The reading is that of attempt 10. The model gains an image plane at the top of Metal1 (`budrf.inductance.Plane`): each piece's mirror image carries the opposite current, its mutual term with every parallel piece enters the inductance, and the plane's loss enters each piece's series resistance. The plane was checked first on a straight bar that involves no reading (`doc/ground.md`). Nothing was tuned: the plane is there or it is not.

Three grounds were run, each drawn under the test cell and extracted as `make extract` does, then swept as `make readings` sweeps, at typical.

| Ground | Run | Model |
| --- | --- | --- |
| "across" shield, today's | `make readings` (`doc/readings.md`) | no image current |
| solid Metal1 plane | `python -m budrf.readings --reading half_turn --ground plane` (`doc/readings_plane.md`) | image of every piece, 0.110 ohm/sq |
| "along" shield | `python -m budrf.readings --reading half_turn --ground along` (`doc/readings_along.md`) | image of the vertical pieces only, 0.165 ohm/sq |

The plane's run draws the "along" shield for Magic's capacitance, as the two patterns share their fill.

| Measured figure | Paper | "across" | Plane | "along" |
| --- | --- | --- | --- | --- |
| Table I notch | 46 GHz | 41.25 GHz (-10.3%) | 46.30 GHz (+0.7%) | 45.25 GHz (-1.6%) |
| Table I depth | 28 dB | 4.31 dB | 9.68 dB | 9.52 dB |
| Table I, Lc = 172 um | 72 GHz | 61.40 GHz (-14.7%) | 67.65 GHz (-6.0%) | 65.55 GHz (-9.0%) |
| Table I, Lc = 222 um | between 72 and 46 GHz | 48.90 GHz | 54.55 GHz | 53.15 GHz |
| Table I, Lc = 272 um | 46 GHz | 40.70 GHz (-11.5%) | 45.70 GHz (-0.7%) | 44.70 GHz (-2.8%) |
| Table II zero | 58 GHz | 49.65 GHz (-14.4%) | 53.05 GHz (-8.5%) | 52.60 GHz (-9.3%) |

## What it shows

The plane closes most of the gap on every figure and puts the Table I notch inside the 44.175 to 48.825 GHz window. It doesn't close it evenly, though: the two long strips (Table I and Lc = 272 um) land within 1%, while the short strip (Lc = 172 um) stays 6.0% low and the Table II zero 8.5% low. A single factor on the inductance can't give that pattern, so the plane isn't the whole of what the model misses. The gap grows as the strip gets shorter, which points at something that scales with the ends and folds rather than with the arms' length.

Neither ground meets the 5% bar on all of the Table I notch, the Lc sweep and the Table II zero. Following the design rule for this choice, today's "across" shield stays drawn in `folded_line` and in the filter, and the model stays without a plane. The "along" pattern stays an option of the primitive.

## Why the window is out of reach

On the chosen ground the notch sits at 41.25 GHz at typical and at 43.75 GHz at best_cold. Only a ground that carries the strip's image current reaches the window, and the measured figures do not confirm such a ground. Attempts 12 to 14 therefore record `notch_frequency` as out of reach with its best figure, 43.75 GHz at best_cold. The physical reason is that the blocking shield leaves the strip's inductance about a quarter higher than a ground carrying image current would, and the paper's figures don't settle which ground the measured resonator had. The depth row misses on every ground, by more than 10 dB on each.

# Ground under the strip

The strip-line's inductance depends on the current that the ground under it carries. A Metal1 ground that carries the strip's image current lowers the loop inductance of the Table I strip from 530.4 to 404.9 pH (0.76 times) by image theory. A ground that blocks the image current leaves the strip's inductance at the partial-inductance sum. The kit allows both kinds as patterned Metal1 shields, and `GroundShield` draws either one. The measured resonator decides between them in the same way it decided the reading. Neither model is confirmed within 5%, so the cells keep the "across" shield.

## The two shields

| Pattern | Drawn | Image current | Model |
| --- | --- | --- | --- |
| `across` (drawn in `folded_line` and the filter) | 2 um Metal1 fingers across the strip's arms, 1 um slots, one spine at the left over a substrate tie, open finger ends | blocked: each finger joins the spine at one end only and carries only its share of the strip's charging current | no plane (`--ground across`) |
| `along` (an option) | 2 um Metal1 fingers along the arms, 1 um slots, each running through 2 um rails at the top and bottom, with 2 um spines at the left and right closing a GND ring over two substrate ties | carried along every finger, under the vertical pieces | `Plane(fill=2/3, axes=(1,))` (`--ground along`) |

![The across shield under the Table I strip](figures/shield_across.png) ![The along shield under the Table I strip](figures/shield_along.png)

The pictures show Metal1, Activ and TopMetal2 of the `folded_line` test cell drawn over each pattern (`make figures`, `doc/figures/shields.py`). Both patterns are clean in the kit's DRC and LVS. For "across", that comes from every `signoff run`. For "along", it comes from `signoff run ... --only drc,lvs` on a copy of the project with "along" as the default (`doc/geometry.md`). Both patterns fill 2/3 of their area with Metal1. That is above the kit's 60% maximum of global Metal1 density (M1.k), a rule on the whole chip that signoff does not run on the cells here.

## The image plane

`budrf.inductance.Plane` puts a ground at the top of Metal1 (1.46 um). Each bar that the plane carries gets a mirror image that runs the opposite way, and every entry of the partial inductance matrix takes in the mutual term of one bar with the other's image. The plane's own loss enters each bar's series resistance as the sheet resistance times the integral of the squared image current density across the plane. For a thin wire at height h, that integral is 1/(2 pi h). The pattern's sheet resistance is Metal1's 0.110 ohm/sq over its fill.

The plane acts as an image above the frequency where its inductance, not its resistance, steers the image current, Rs/(2 pi mu0 h). For a TopMetal2 bar (h = 11.27 um to its middle), that is 1.24 GHz for a solid plane and 1.85 GHz for the "along" pattern. Both lie well under the ladders' fitted band of 10 to 70 GHz.

`python -m budrf.extract ... --ground across|along|plane` writes the strip's model without the plane, with the "along" pattern's plane, or with a solid plane. `make extract` uses the drawn ground, "across". The image's crowding of a bar's own current is left out of its skin ladder, because it adds only 0.5% to the resistance of the 100 um bar at 28 GHz.

## Bar cases

A straight TopMetal2 bar, 100 um long and 8 um wide, runs from P1 to P2 at 28 GHz. In (a), the model gives the bar's series impedance between P1 and P2 with no return, which is its partial inductance. In (b), the loop runs from P1 along the bar, straight down to the ground at P2, and back under the bar to the ground under P1. The vertical joins are not counted in either method. In (c), P1 is driven and P2 is taken to GND. From `tests/test_ground.py`:

| Case | Method | L | R | Against |
| --- | --- | --- | --- | --- |
| (a) no plane | skin ladder at 28 GHz | 65.66 pH | 0.367 ohm | partial inductance 68.56 pH at DC |
| (b) solid plane | image model | 37.88 pH | 0.519 ohm | |
| (b) solid plane | meshed Metal1 plate, 121 graded strips reaching 5 h past each edge, filaments with their resistance | 39.05 pH | 0.530 ohm | model 3.0% low in L, 2.2% low in R (bounds 8% and 20%) |
| (b) "along" pattern | image model, fill 2/3 | 37.88 pH | 0.595 ohm | |
| (b) "along" pattern | 2 um Metal1 strips at 3 um pitch, as filaments | 39.24 pH | 0.607 ohm | model 3.5% low in L, 1.9% low in R |
| (b) Hammerstad and Jensen, air line at w/h = 0.819 | closed form | 45.99 pH | | printed, not gated |
| (c) "across", fingers across the bar | nodes take the charging current straight to GND | 68.89 pH | 0.139 ohm | +0.48% against the bar alone (bound 2%), charging current 0.71% of the bar's |
| (c) fingers along the bar, joined at P1 | nodes and finger sections with their mutual terms | 69.18 pH | 0.139 ohm | +0.90%, charging current 1.08% |
| (c) fingers along the bar, joined at P2 | as above | 68.62 pH | 0.138 ohm | +0.09%, charging current 0.31% |

Case (c) uses the bar's DC partial inductance and resistance in 20 sections, with Hammerstad and Jensen's capacitance in oxide (permittivity 4.1) shared over the nodes. The shorted bar matches jwL(1 + w^2 LC/3) by hand within 0.01% (68.892 against 68.884 pH). The charging current is in phase with the bar's own current when it flows back along the fingers, so it raises the inductance slightly in both senses. Tests check a case just past each bound both ways (8% in L, 20% in R), and a planted image that carries the bar's own current (`tests/faults/image_same_sense.patch`, applied to a copy) gives 93.44 pH, which the plate catches. The plate and the shield's filaments are used only in the tests and in this page, not in `make extract`. In the last run, on one thread, the meshed plate took 3.4 s, the slotted plate 0.4 s, each case of fingers along the bar 3.8 s, and each model case and the fingers across 0.2 s; the whole file ran in 16 s.

## The readings

Attempt 14 on the notch row (`doc/notch/attempt_14.md`) draws, extracts and sweeps the half-turn reading on every case over each ground.

| Measured figure | Paper | "across" | Plane | "along" |
| --- | --- | --- | --- | --- |
| Table I notch | 46 GHz | 41.25 GHz (-10.3%) | 46.30 GHz (+0.7%) | 45.25 GHz (-1.6%) |
| Table I depth | 28 dB | 4.31 dB | 9.68 dB | 9.52 dB |
| Table I, Lc = 172 um | 72 GHz | 61.40 GHz (-14.7%) | 67.65 GHz (-6.0%) | 65.55 GHz (-9.0%) |
| Table I, Lc = 222 um | between 72 and 46 GHz | 48.90 GHz | 54.55 GHz | 53.15 GHz |
| Table I, Lc = 272 um | 46 GHz | 40.70 GHz (-11.5%) | 45.70 GHz (-0.7%) | 44.70 GHz (-2.8%) |
| Table II zero | 58 GHz | 49.65 GHz (-14.4%) | 53.05 GHz (-8.5%) | 52.60 GHz (-9.3%) |

These come from `make readings` ("across"), `python -m budrf.readings --reading half_turn --ground plane` and `--ground along`, written to `doc/readings.md`, `doc/readings_plane.md` and `doc/readings_along.md`.

## The choice

No ground is confirmed within 5% on the Table I notch, the Lc sweep and the Table II zero. The plane comes closest on every figure. It brings the two long strips within 1%, but it leaves the short strip 6.0% low and the Table II zero 8.5% low. The "along" pattern misses those two by 9.0% and 9.3%. No single factor on the inductance reproduces that spread, so the gap isn't fully traced. The cells therefore keep the "across" shield and the model stays without a plane, and "along" remains an option of the primitive and of the extraction.

On the chosen ground the measured figures still sit 10 to 15% above the model. The sizing's inductance tolerance therefore reaches down to 0.76 times, the one scale that best moves the model's four dips onto the measured ones (`doc/sizing.md`).

## Shield check

R-C extraction can't see whether the shield under the strip is there or which pattern it has, so `budrf.shield_check` reads the layout itself. `make rules` runs it on every layout in `build/gds`, and it checks every cell that holds the kit's inductor marker (27/0). You can run it alone with `make shields`, which takes the layouts as built, or as

```
.venv/bin/python -m budrf.shield_check build/gds/*.gds --pattern across
```

The TopMetal2 inside the marker is cut into rectangles (the strip's runs and corners, and the midpoint line in the filter). The check holds these rules on each cell.

| Rule | Holds when |
| --- | --- |
| cover | Metal1 covers at least half of every rectangle's area |
| ground | every Metal1 piece under the strip joins a GND label through the metal and via stack, never through the substrate |
| `across` | no hole of the Metal1 lies under the strip, except a hole whose extent holds the whole strip, such as a guard ring round it |
| `along` | every run along the fingers (taller than it is wide) has a Metal1 finger under its whole length, and that finger, cut at the run's middle, still joins GND on both sides |

The least share is 0.5 because of the pattern. The fingers are 2 um on a 3 um pitch, and the narrowest runs of the strip are 2 um wide, so a run along the fingers can lie over a whole 1 um slot. The same holds for every rectangle at least 2 um across the fingers. Runs across the fingers cover 2/3. An `along` run across the fingers is held by the cover rule only, because the pattern carries no image current in that direction.

On a pass the check prints each cell's figures, and it prints a reason of its own only on a failure. A cell whose strip has no Metal1 under it at all gets `no shield under the strip`, the phrase that the `shield_deleted` fault of `signoff/filter.toml` waits for. The check exits with 1 on any failure, on a layout it can't read, and when no layout holds the marker.

| Cell | Strip rectangles | Least cover | Mean cover | Shield pieces | Loops under the strip |
| --- | --- | --- | --- | --- | --- |
| `filter` | 16 | 0.500 at (-5.000, -84.000) | 0.660 | 1, joined to GND | 0 |
| `folded_line` | 12 | 0.500 at (-5.000, -132.000) | 0.663 | 1, joined to GND | 0 |

These figures come from `make rules` on this checkout. `folded_line` drawn over the "along" pattern passes the `along` rules with 6 runs along the fingers (`tests/test_shield_check.py`). The tests plant a run covered 0.49 against one covered 0.50, a finger cut from the spine, two fingers joined at their far ends under the strip, a guard ring round the strip (which passes), a cell with the marker and no Metal1, an "along" finger opened under the top rail, and a missing or unreadable GDS. One case is counted by hand: a 10 um by 30 um run over ten 2 um fingers is covered 20/30, and the longest run of `folded_line` is covered exactly as the primitive's own fingers add up across it.

# Two-zero filter

The `filter` cell is the second filter of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems* (Section IV), drawn whole by `budrf.blocks.filter` from `designs/filter.toml`. The folded strip-line (Table I's resonator with Lc = 172 um, in the half-turn reading of `doc/geometry.md`) is fed at each end through an L-type pair of MIMs, C2 in series and C3 to ground. The midpoint line hangs Cs from the strip's midpoint M, and Cs returns straight down to a GND pin. The cell measures 18,048 um2 over every drawn layer, against the specification's 28,400 um2.

![The filter](figures/filter.png)

The picture is drawn by `make figures` from `build/gds/filter.gds`. The input side is at the top, and the output side is the input side turned by half a turn about the strip's midpoint, as the strip is.

## Ports

| Port | Layer | Where | Meaning |
| --- | --- | --- | --- |
| IN | TopMetal2 | top edge, left | input, 50 ohm, through C2 to A |
| OUT | TopMetal2 | bottom edge, right | output, 50 ohm, through C2 to B |
| GND | TopMetal2 | two pins, top edge and bottom edge, on the cell's axis | ground, shield and substrate |

Both GND pins are one net, joined in Metal1 through the shield's end fingers and spine, so a GSG tile can land one ground pad beside each of IN and OUT. The model of the filter has one GND node. Each return in it is counted from its capacitor to the GND pin on its own side: C3 at A to the top pin, C3 at B and Cs to the bottom pin. The pins sit where the returns of C3 and Cs are shortest, because a single pin at one end would put a return of about 190 um behind the other C3.

## Element values

From `designs/filter.toml`, written by `make size` and then `make resize` on this checkout.

| Element | Instance | Drawn as | Value at typical |
| --- | --- | --- | --- |
| C2 (IN to A, B to OUT) | XC2_IN, XC2_OUT | `cap_cmim`, 7.09 um square | 76.54 fF |
| C3 (A and B to GND) | XC3_A, XC3_B | `cap_cmim`, 5.08 um square | 39.52 fF |
| Cs (S to GND) | XCS | `cap_cmim`, 11.32 um square | 194.03 fF |
| strip-line (A, M, B) | XL1 | `inductor3`, w = 2 um, s = 2 um, d = 472 um, nr_r = 1 | 61.40 GHz bare notch (test cell) |
| midpoint branch (S, M) | XL2 | `inductor2`, w = 2 um, s = 2 um, d = 68 um, nr_r = 1 | 67.78 pH at 20 GHz |

The midpoint line is 30 um by 6 um of TopMetal2. Its `inductor2` model carries the whole branch in series, because one current flows in all of it: the Metal5 return from the middle of the lower GND stack up to the middle of Cs's plate (52.5 um, 8 um wide), the TopMetal1 strap from there to the pad under the line's end (10.7 um, with its six TopVia2 cuts), and the line itself. Each piece has its skin ladder and the three carry their mutual terms, which the branch's collinear runs make positive. The branch is 67.78 pH at 20 GHz, against 14.2 pH for the line alone in the design before the layout.

## Layout

The strip's marker has a hole under its midpoint, 16.6 um wide, from LC down past Cs. The midpoint line sits in the hole with a marker of its own, 1 um below the strip's, and Cs sits under it, so the kit's LVS deck finds both inductors and no MIM inside an inductor marker. The kit's deck drops every extent edge of an inductor that a port touches, and every edge that meets one, and it stops with "nil can't be coerced into Integer" on a line that has no space inside its marker. Each port of the midpoint line therefore sits in a 2 um notch of its marker, so that the notch is the space it measures and no port touches the extent. The deck orders an inductor's ports by their lower left corners, so the midpoint line's first port is S, the lower one, and the schematic writes `XL2 S M GND`.

The MIMs of the input side sit above the strip, C2 left of A's lead and C3 right of it, with their top plates strapped to the lead in TopMetal1. C2's bottom plate rises in Metal5 to the IN stack (Metal5 up to TopMetal2). C3's bottom plate is part of a Metal5 bar that runs to the top GND stack (Metal1 up to TopMetal2), whose Metal1 joins the shield's top finger. The shield is the patterned Metal1 of `folded_line`, fingers across the strip's arms on one spine over a substrate tie. The ground has no closed loop round the strip: the two GND stacks meet only through the shield's spine.

The drawing code refuses a bounding box over 28,400 um2 (`check_outline`), and `tests/test_filter.py` draws the filter with the kit's PCells and sees a larger C2 refused.

| Check | Result | Run |
| --- | --- | --- |
| DRC, the kit's deck | no error | `signoff run signoff/filter.toml` |
| LVS, the kit's KLayout deck | matches: 5 `cap_cmim`, `inductor3` w = 2 s = 2 d = 472 nr_r = 1, `inductor` w = 2 s = 2 d = 68 nr_r = 1 | `signoff run signoff/filter.toml` |
| core area | 18,048 um2 | `signoff run signoff/filter.toml` (`filter.area_um2`) |
| own rules, LU.b and wide-line spacing | no violation | `make rules` |

## Extraction

Magic can't extract the inductors, so `make extract` writes the filter's netlist itself (`build/extract/filter.spice`) in three steps.

1. The strip-line with its own leads to A, B and M is drawn over the shield and the ground, cut into pieces and extracted exactly as `folded_line` is: Magic's ground capacitance of each piece, the cross-section solve's coupling between facing pieces, and the partial-inductance model. The leads to A and B are the TopMetal1 from each pad to the middle of the MIM straps (5.6 um), and the lead to M is the 1 um of TopMetal2 from LC to the midpoint line.
2. The midpoint branch gets the values of its three pieces, as above.
3. Magic extracts the rest of the filter (the layout less the strip and its leads, with the inner nets named A, B and S) without resistance. Its capacitors go on the top level, summed by pair of nets.

| Wiring | Capacitance |
| --- | --- |
| A to GND, B to GND | 2.743 fF, 2.752 fF |
| A to IN, B to OUT | 1.096 fF each |
| IN to GND, OUT to GND | 4.146 fF, 4.145 fF |
| S to GND | 7.383 fF |

The extraction holds 131.8 fF in all, 1.89 times Magic's 69.72 fF on the whole filter, because the cross-section solve finds more coupling between the strip's arms than Magic's sidewall rule. The wiring's resistance outside the two models is not extracted.

## Ground returns

The return of Cs is inside the midpoint branch's model. The C3 returns are not, because signoff refuses top-level inductors in an own extraction. Each C3 has 4.54 um of TopMetal1 strap and 22.46 um of Metal5 return in series with it, 14.50 pH of partial inductance in the model against 14.47 pH by Grover's formulas (`tests/test_filter.py::test_c3_return_against_grover`). `python -m budrf.returns` runs every row by the solve's nodal analysis on the extracted strip, branch and wiring, without the C3 returns and with them.

| Corner | Return loss without, with | Peak without, with | 56 GHz rejection without, with |
| --- | --- | --- | --- |
| typical | 10.261, 10.153 dB | 28.01, 27.94 GHz | 24.338, 24.884 dB |
| cap_bcs_metal_low | 10.261, 10.077 dB | 28.91, 28.85 GHz | 20.279, 20.777 dB |
| cap_wcs_metal_low | 10.599, 10.481 dB | 26.74, 26.67 GHz | 26.054, 26.665 dB |
| cap_wcs_metal_high | 10.707, 10.601 dB | 27.19, 27.12 GHz | 23.434, 24.026 dB |

With the returns every row still holds at every corner: the least return loss is 10.077 dB, the lowest peak 26.67 GHz, the largest insertion loss 3.145 dB and the least 14 GHz rejection 20.280 dB. The return loss loses up to 0.18 dB to them, most of its 0.26 dB margin.

## Results

From `make standin`, which runs signoff's own simulation of the `sparam` bench on the extracted netlist (`signoff sim signoff/filter.toml sparam --schematic -D netlist=build/extract/filter.spice --samples 40`) at the five locked corners and the four metal corners, and 40 fixed-seed samples of cap_cmim mismatch at typical.

| Row | Limit | Typical | Worst corner | 40 mismatch samples | Least margin |
| --- | --- | --- | --- | --- | --- |
| peak | 26 to 31 GHz | 28.01 GHz | 26.73 GHz (cap_wcs_metal_low) | 28.00 to 28.03 GHz | 0.73 GHz |
| insertion loss | at most 3.5 dB | 2.708 dB | 3.119 dB (cap_bcs_metal_high) | 2.704 to 2.711 dB | 0.381 dB |
| return loss, 27 to 30 GHz | at least 10 dB | 10.260 dB | 10.260 dB (cap_bcs_metal_low) | 10.215 to 10.315 dB | 0.215 dB |
| rejection at 14 GHz | at least 20 dB | 20.742 dB | 20.278 dB (cap_wcs_metal_high) | 20.711 to 20.773 dB | 0.278 dB |
| rejection at 56 GHz | at least 20 dB | 24.338 dB | 20.279 dB (cap_bcs_metal_low) | 24.314 to 24.352 dB | 0.279 dB |
| rejection at 42 GHz (stretch) | at least 20 dB | 8.391 dB | 5.935 dB (cap_bcs_metal_low) | | missed |
| core area | at most 28,400 um2 | 18,048 um2 | | | 4,352 um2 |

The rows are met with the cross-section solve's coupling between the strip's arms. With Magic's sidewall figure in its place, the 56 GHz rejection is missed at every corner, and the return loss at cap_bcs_metal_low.

signoff's pex check refuses the own extraction, because it counts only the 23.36 fF of top-level capacitors against Magic's 77.69 fF, and it then runs no bench on the filter. The rows therefore stand in `signoff/pending` with reasons that start with 'tool:', and `.ci/run` fails when the stand-in misses a binding row.

## Temperature

The locked corners are all at 27 C, and the strip's models carry no temperature coefficient, so `signoff sim ... --at temp=-40,125` moves no figure by more than 0.005 dB: only the MIMs follow the temperature there. The kit gives its aluminium wiring a coefficient of 3.53e-3 per K (its `Rparasitic` subcircuit), which scales the strip's and the branch's metal by 0.763 at -40 C and 1.346 at 125 C. `make sensitivity` crosses each temperature with every cap corner and both metal ends by the solve's nodal analysis on the extracted strip, branch and wiring (`doc/sensitivity.md`, Temperature crossings).

| Crossing | Metal against typical | Misses |
| --- | --- | --- |
| 125 C, typical or low metal, each cap corner | 1.346 or 0.918 | none |
| 125 C, high metal, each cap corner | 1.774 | insertion loss 3.634 to 3.642 dB |
| -40 C, low metal, cap_typ | 0.520 | return loss 9.814 dB |
| -40 C, low metal, cap_bcs | 0.520 | 56 GHz rejection 19.852 dB |

These crossings lie outside the specification's corners, and they are listed in `signoff/pending` (`budrf:study:corner_crossings`) rather than mended here.

## Sizing on the layout

`make size` sizes the filter on the `folded_line` test cell's strip, with the midpoint branch as drawn, and then runs `make resize`. That draws the filter from the new design file, extracts it, and solves C2, C3 and Cs again on the extraction: the strip with its own leads, the branch and the wiring, each pass checked in ngspice on the extracted netlist.

| Pass | Run | C2, C3, Cs | Least hold margin | Worst margin, aims included |
| --- | --- | --- | --- | --- |
| design before the layout | `make size` at the last release | 82.21, 42.74, 279.21 fF | 0.50 | -1.54 |
| extracted, that design, branch as drawn | `make standin` on its layout | | missed: 25.08 GHz peak, 8.36 dB return loss at typical | |
| test cell's strip, branch as drawn | `make size` at the layout's first sizing | 77.18, 44.11, 198.83 fF | 0.18 | -2.85 |
| filter's own extraction | `make resize` at the layout's first sizing | 77.83, 39.68, 197.80 fF (snapped) | 0.21 | -2.84 |
| test cell's strip, tolerance 0.76 to 1.01 | `make size` on this checkout | 75.5, 43.9, 193.9 fF | 0.27 | -2.74 |
| filter's own extraction, that tolerance | `make resize` on this checkout, then again on the layout drawn with its MIMs | 76.54, 39.52, 194.03 fF (snapped), the same twice | 0.27 | -2.76 |

The branch as drawn has nearly five times the inductance that the design before the layout assumed, and its even mode moved the peak to 25.08 GHz. The re-solve gives back every row, with a smaller Cs. The sizing then took the inductance tolerance that `doc/ground.md` leaves, 0.76 to 1.01 times, in place of 5% either way. The solve holds the sign-off corners first, so the MIMs moved by under 2% and the least hold margin rose to 0.27. The tolerance itself is not held (-8.98 with it), and the aim of 23.5 dB at 14 GHz is missed at 20.74 dB (`signoff/pending`).

## Views

| View | Made by | Kept |
| --- | --- | --- |
| schematic | `make netlists` (the Hdl21 generator) or `make filter-netlist` (the plain writer) | `netlists/filter.spice`, checked by signoff's rebuilt check |
| layout | `make gds` | `build/gds/filter.gds`, never committed |
| extracted netlist | `make extract` | `build/extract/filter.spice`, never committed |
| LEF abstract | `make lef` (`budrf.lef`) | `lef/filter.lef`, checked by signoff's lef and rebuilt checks |
| S-parameter model | `make touchstone` (`budrf.touchstone`), after `make standin` | `views/filter_CORNER.s2p` |
| datasheet | `make datasheet` (`budrf.datasheet`) | `doc/datasheet/filter.md` with its plots |

`make views` copies the built schematics, the strip models, the LEF and the Touchstone files over the committed ones. It runs `make netlists extract lef`, but not the stand-in or `make touchstone`, so run `make signoff` first.

### LEF

The abstract is CLASS BLOCK with the size of the layout's bounding box (85.38 um by 211.38 um). IN (INPUT), OUT (OUTPUT) and GND (INOUT, USE GROUND, both pins in one PORT) sit on their TopMetal2 pin shapes. Every other piece of Metal1 to TopMetal2 is an OBS rectangle. The shapes keep the layout's own coordinates, whose origin is the strip's midpoint, and ORIGIN 42.690 105.690 moves the lower left corner to the macro's origin. That is the form that signoff's lef check accepts. With the shapes moved to the corner instead, it finds the pins off their nets.

### Touchstone models

`make touchstone` writes `build/views/filter_CORNER.s2p` from an ngspice `.sp` run of `build/extract/filter.spice`, from 1 to 70 GHz in 100 MHz steps. It writes typical and the worst corner of each row of the stand-in (cap_wcs_metal_low, cap_bcs_metal_high, cap_bcs_metal_low and cap_wcs_metal_high), and sets each corner as signoff's own decks do. Each file's header names the netlist with its checksum, the corner and the command. The data are Touchstone 1.0 in real and imaginary parts against 50 ohm, in the order S11, S21, S12, S22. Port 1 is IN and port 2 is OUT.

Each file is read back and its peak and return loss are held against the stand-in's figures at its corner. The peak must agree within 0.1 GHz, because the file's grid is 100 MHz and the stand-in's is 10 MHz in the band. The return loss may read at most 0.01 dB better, because the coarser grid can miss the top of a hump, and at most 0.001 dB worse. A file that fails is not written. `budrf.touchstone.read` refuses a file that is cut short, holds a line of other than nine numbers, has another option line or frequency grid, or lacks the header.

| Corner | Peak, file and stand-in | Return loss, file and stand-in |
| --- | --- | --- |
| typical | 28.00 and 28.01 GHz | 10.2604 and 10.26 dB |
| cap_wcs_metal_low | 26.70 and 26.73 GHz | 10.5980 and 10.598 dB |
| cap_bcs_metal_high | 29.40 and 29.43 GHz | 10.5499 and 10.55 dB |
| cap_bcs_metal_low | 28.90 and 28.91 GHz | 10.2601 and 10.26 dB |
| cap_wcs_metal_high | 27.20 and 27.19 GHz | 10.7062 and 10.706 dB |

`tests/test_touchstone.py` holds the files against a second simulation of a different kind: ngspice `.ac` with a 2 V source behind 50 ohm at each port in turn and 50 ohm at the other. At 14 and 28 GHz the four complex S-parameters agree within 2.1e-9 dB and 6.8e-9 degrees on the extracted filter, and within 1.6e-9 dB and 6.0e-9 degrees on the netlist with the input C2 doubled, against bounds of 0.05 dB and 0.5 degree. On that asymmetric netlist, S11 and S22 swapped, or ports swapped, differ by 4.08 dB and 126 degrees, and a conjugated file by 160 degrees, so the test refuses each. Two filters in cascade in scikit-rf agree with ngspice on two extracted filters in series within 1.8e-9 dB and 6.0e-9 degrees at 28 GHz (|S21| of -5.345 dB), against 0.1 dB and 1 degree. Swapped S21 and S12 columns can't be seen on a reciprocal filter.

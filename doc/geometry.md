# Folded strip-line geometry

The `folded_line` cell is the resonator of Section II of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems*, drawn on TopMetal2 with the dimensions of its Table I. The paper's figures are not available, so the drawing follows the reading below. You draw it with `make gds`, and `budrf.primitives.folded_line` holds the code.

![The whole strip with La, Lb and Lc](figures/folded_line.png)

![The right arms with the widths, gaps and offsets](figures/folded_line_widths.png)

The two pictures are written by `klayout -zz -r doc/figures/folded_line.py` from `build/gds/folded_line.gds` (`make figures`). They show TopMetal2, TopMetal1 and TopVia2 only. The strip on the axis is the MID lead.

## Reading of the dimensions

The strip is one line folded into three nested U shapes that open upward. It starts at LA on the outer left arm, runs round the outer U, folds into the middle U at the top right, runs round it, folds into the inner U at the top left, and ends at LB on the inner right arm. Current in neighbouring arms flows in opposite directions, which is the self-coupling of Section II. All x values are measured from the axis of symmetry, and y from the top edge of the inner U's bar.

| Dimension | Table I | Reading | Where it is drawn |
| --- | --- | --- | --- |
| Wa | 2 um | width of the inner U and of the left fold | inner arms from x = 16 to 18 um |
| Wb | 8 um | width of the outer U | outer arms from x = 26 to 34 um |
| Wc | 16 um | axis to the inner edge of the inner arms | half of the inner opening |
| Wd | 20 um | axis to the inner edge of the middle arms | middle arms from x = 20 to 24 um |
| We | 26 um | axis to the inner edge of the outer arms | |
| Wf | 4 um | width of the middle U and of the right fold | |
| Wg | 2 um | gap between neighbouring runs | 18 to 20 um and 24 to 26 um, and between the bars |
| La | 258 um | top of the arms to the inner U's bar | inner bar from y = -2 to 0 um |
| Lb | 262 um | top of the arms to the middle U's bar | middle bar from y = -8 to -4 um |
| Lc | 268 um | top of the arms to the outer U's bar | outer bar from y = -18 to -10 um |

The reading closes on itself: Wc + Wa + Wg = Wd and Wd + Wf + Wg = We, and the bars sit one gap Wg apart (La + Wa + Wg = Lb, Lb + Wf + Wg = Lc). `Dimensions.check` refuses a set that breaks the nesting.

### Why this reading

The reading was fixed from the text of the paper alone, before the notch of the corrected model (attempt 4 below) was run. These statements decide it:

- The Introduction builds the resonator on "the inherent self-coupling inside a spiral inductor".
- Section II draws it in a single metal layer, as a planar structure.
- The widths Wc, Wd and We are offsets from one axis, and La, Lb and Lc grow outward, so the runs nest.

Three nested U runs whose bars all cross the axis can be joined in one metal layer, with no crossing, only as one spiral. That is the strip drawn here.

These facts speak against the reading, and you should keep them in mind when you compare the model with the paper:

- Section II calls the resonator a symmetrical structure made of a symmetrically folded strip-line, and Fig. 3 builds the full circuit from two equal halves. The drawn outline and arms are mirror-symmetric about the axis, but the strip's path is not: LA lies on the outer left arm and LB on the inner right arm. Fig. 3 is read as the paper's simplified model, not as a statement of the drawing.
- The reading closes on Table I, but not on Tables II and III. There La + Wa + Wg = 262 um against Lb = 264 um, and Lb + Wf + Wg = 270 um against Lc = 272 um, so the bars of Tables II and III are drawn 4 um apart while their arms are 2 um apart.
- The captions of Fig. 5 give Wf = 2 um and Wg = 4 um, the reverse of Table I. The table is taken as the drawing, because it describes the resonator that was measured, while the captions describe the sweeps.
- The widths of every table fit the paper's outlines with 14 um to spare on each side (68 um against 96 um for Tables I and III, 48 um against 76 um for Table II).

| Table | Arm gaps | Bar gaps | Strip width | Paper's outline |
| --- | --- | --- | --- | --- |
| I | 2 um | 2 um | 68 um | 96 um by 294 um |
| II | 2 um | 4 um | 48 um | 76 um by 296 um |
| III | 2 um | 4 um | 68 um | 96 um by 296 um |

`tests/test_geometry.py` measures these gaps and widths on the drawn strip of each table.

## Terminals, shield and ties

| Port | Layer | Connection |
| --- | --- | --- |
| P1 | TopMetal1 | LA, through a TopVia2 array under the top of the outer left arm |
| P2 | TopMetal1 | LB, through a TopVia2 array under the top of the inner right arm |
| MID | TopMetal2 | LC, a TopMetal1 underpass from the middle of the middle U's bar, under the inner bar, up into the opening |
| GND | Metal1 | the shield's spine and the substrate tie under it |

The kit's LVS deck extracts the strip as `inductor3` with the nodes LA, LC, LB and the substrate, from the pins on 27/2, the labels on 27/25 and the device name on 63/0. It measures w = 2 um, s = 2 um, d = 56 um and nr_r = 2, which the schematic carries (`netlists/folded_line.spice`). d comes from the marker's bottom edge, the only edge that no port touches. The unit test `tests/test_geometry.py` measures that edge on the drawn cell and checks d above zero.

The patterned ground shield is a set of Metal1 fingers, 2 um wide with 1 um slots, across the arms' current, on one spine at the left edge with open finger ends, so that no closed loop is left for image currents. Note that the fingers run along the three bars, which carry current across the cell. A p+ substrate tie runs under the whole spine.

The cell measures 21,377 um2 over every layer (signoff's `folded_line.area_um2`). The geometry code refuses any drawing over the 28,400 um2 core area of the specification, and `tests/test_geometry.py` checks that 28,401 um2 is refused.

## Notch

The resonator bench (`benches/resonator.sp`) places the cell between two 50 ohm ports, leaves MID open, and sweeps from 1 to 70 GHz. Its notch must lie within 5% of 46.5 GHz (44.175 to 48.825 GHz).

| Attempt | Reading and model | Notch | Depth | Record |
| --- | --- | --- | --- | --- |
| 1 | two mirrored meanders | 74.7 to 78.8 GHz | | `doc/notch/attempt_1.md` |
| 2 | one folded strip, ground capacitance at LA, LB and LC | 51.65 GHz | 34.0 dB | `doc/notch/attempt_2.md` |
| 3 | one folded strip, ground capacitance along the strip | 53.90 GHz | 7.9 dB | `doc/notch/attempt_3.md` |
| 4 | the same reading fixed from the text; coupling from a cross-section solve, ladder inductance counted once, ground capacitance along the strip | 53.20 GHz | 10.8 dB | `doc/notch/attempt_4.md` |
| 5 | as 4, with the P1, P2 and MID leads, via resistance and oxide loss in the model | 54.70 GHz | 10.4 dB | `doc/notch/attempt_5.md` |

The committed model is that of attempt 5, from `make standin`, which runs `signoff sim signoff/primitives.toml resonator --schematic` (signoff runs no bench on the extracted cell, see the README). It is 18% high and 10.4 dB deep, against 25 dB simulated and 28 dB measured in Section V, so the `notch_frequency` and `notch_depth` rows are open in `signoff/pending`, and the frequency is recorded as out of reach. Attempt 2 came closer, with a model that counted each piece's self inductance twice. Note that the notch is still the only check of the reading.

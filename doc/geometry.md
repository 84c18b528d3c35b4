# Folded strip-line geometry

The `folded_line` cell is the resonator of Section II of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems*, drawn on TopMetal2 with the dimensions of its Table I. The paper's figures are not available, so you need a reading of Fig. 2 to turn the ten dimensions Wa to Wg and La to Lc into a drawing. This page lists what the text says about the shape, holds two readings against it, and gives the one chosen. You draw the cell with `make gds`, and `budrf.primitives.folded_line` holds the code: `MirroredLine` is the chosen reading (`FoldedLine`), and `NestedLine` is the earlier one, kept for the study of both.

## What the text says about the shape

Each row is a statement of the paper, or a fact of its tables, and how each reading meets it. A "yes" means the reading agrees, "no" that it contradicts the statement, and "either" that the statement does not tell the readings apart.

| Where | Statement or fact | Mirrored reading | Nested reading |
| --- | --- | --- | --- |
| Section I | "By taking advantage of the inherent self-coupling inside a spiral inductor, a resonator is designed" | either: it names the principle that the resonator borrows; neither reading is wound as a spiral, whose neighbouring turns carry current the same way | yes: the runs nest as in a spiral, though each U turns the current back |
| Section I | "it is desirable to design a planar structure that can be implemented using single metal layer only" | yes: the strip and the lead from its midpoint are one TopMetal2 shape | yes for the strip; the midpoint is closed in by the outer U, so a lead from it needs a second layer |
| Section II.A | "the resonator has a symmetrical structure and consists of a symmetrically folded strip-line" | yes: the strip, its folds and its ports are mirror images about the axis | no: the outline is symmetric, but the strip runs from the outer left arm to the inner right arm, and its two folds join different arms |
| Section II.A | "a planar structure which only requires a single metal layer" | yes | yes for the strip, as above |
| Fig. 1 caption | "ground shielding is removed for better visibility" | either: both are drawn over a shield | either |
| Section II.B | "the folded meander line can be split into two parts, which are colored in black and red", coupled "through edge coupling" | yes: each half is a meander of three arms whose neighbours carry opposite currents | yes: neighbouring arms carry opposite currents |
| Section II.B, Fig. 3 | "the simplified full-circuit model ... consists of two half-circuit models presented in Fig. 3(a)" | yes: the two halves are equal | no: one half holds the 8 um outer U, the other the 2 um inner U, so the halves differ |
| Section II.C | "three physical parameters, Lc, Wg, and Wf, can be used to adjust the frequency response"; Lc is the coarse tuning, Wf and Wg the fine tuning | either: Lc is the longest arm, Wf the middle arm's width, Wg the gap | either: Lc is the outer U's depth |
| Section II.C | "the value of Lc is swept from 172 to 272 um" with Wg and Wf fixed | either: Lc under La = 258 um can only be drawn if La and Lb move with it | either: the same |
| Fig. 5 captions | Wf = 2 um and Wg = 4 um, three times, the reverse of Table I | either: with Table I's offsets the captions' values overlap the arms in both readings, so the table is taken | either |
| Tables I to III | Wc + Wa + Wg = Wd and Wd + Wf + Wg = We in every table | yes: Wc, Wd and We are offsets from the axis, Wa, Wf and Wb arm widths, and the arms one gap Wg apart | yes: the same widths |
| Table I | La + Wa + Wg = Lb and Lb + Wf + Wg = Lc | no meaning: the arms' ends are staggered by 4 and 6 um, and nothing faces across the stagger | yes: the three bars sit one gap apart |
| Tables II and III | Lb - La = 6 um and Lc - Lb = 8 um | yes: the stagger is 6 and 8 um | the bars sit 4 um apart while the arms are 2 um apart |
| Section V and the Abstract | outlines of 0.096 by 0.294 mm (resonator), 0.076 by 0.296 mm and 0.096 by 0.296 mm (filters) | yes: 14 um to spare on each side; the strip is Lc tall, leaving 26 and 24 um | yes: 14 um on each side; the strip is Lc + Wb tall, leaving 18 and 16 um |
| Section IV | "loading a series-LC network in the middle point of the folded strip-line" | yes: the middle point is the centre of the inner bar, on the axis, and a lead leaves it downward in TopMetal2 | yes, through a second layer under the inner bar |
| Section V | the notch at 47 GHz simulated and 46 GHz measured, 25 and 28 dB deep | not used: the notch tests the model, not the reading | not used |

## The two readings

Both readings take the widths the same way: each half of the strip has three arms, inner (Wa wide, its inner edge Wc from the axis), middle (Wf, Wd) and outer (Wb, We), one gap Wg apart. They differ in how the arms are joined and in what La, Lb and Lc measure.

**Mirrored reading** (chosen). One strip, folded the same way in both halves. It starts at LA on top of the outer left arm, runs down it, folds at the bottom into the middle arm, runs up it, folds at the top into the inner arm, runs down it, and crosses the axis on the inner bar, whose centre is the midpoint. The right half is the mirror image and ends at LB. La, Lb and Lc are the lengths of the inner, middle and outer arms, each from edge to edge with the folds at its ends. The origin is on the axis at the top edge of the top folds.

![The chosen reading of Table I with La, Lb and Lc](figures/folded_line.png)

![The right arms with the widths, gaps and offsets](figures/folded_line_widths.png)

| Dimension | Table I | Mirrored reading | Where it is drawn |
| --- | --- | --- | --- |
| Wa | 2 um | width of the inner arms, the top folds and the inner bar | inner arms from x = 16 to 18 um |
| Wb | 8 um | width of the outer arms | outer arms from x = 26 to 34 um |
| Wc | 16 um | axis to the inner edge of the inner arms | half of the opening |
| Wd | 20 um | axis to the inner edge of the middle arms | middle arms from x = 20 to 24 um |
| We | 26 um | axis to the inner edge of the outer arms | |
| Wf | 4 um | width of the middle arms and the bottom folds | bottom folds from y = -262 to -258 um |
| Wg | 2 um | gap between neighbouring arms | 18 to 20 um and 24 to 26 um |
| La | 258 um | length of the inner arm, top fold to inner bar | y = -258 to 0 um |
| Lb | 262 um | length of the middle arm, top fold to bottom fold | y = -262 to 0 um |
| Lc | 268 um | length of the outer arm, bottom fold to LA or LB | y = -262 to 6 um |

**Nested reading** (the earlier one, of attempts 2 to 5 in the notch table below). One strip folded into three nested U shapes that open upward, run as one spiral: LA on the outer left arm, round the outer U, into the middle U at the top right, round it, into the inner U at the top left, round it, to LB on the inner right arm. La, Lb and Lc run from the top of the arms to the inner, middle and outer U's bars, and LC is taken from the middle of the middle U's bar on TopMetal1 under the inner bar. The picture shows it for Table I (`make figures`).

![The nested reading of Table I](figures/folded_line_nested.png)

## The choice

The mirrored reading is chosen from the text alone, before the notch of the corrected model was run on it. These are the reasons:

1. The only sentences that describe Fig. 2 itself (Section II.A) call the resonator "a symmetrical structure" made of "a symmetrically folded strip-line". The nested reading contradicts them, and the mirrored reading meets them.
2. Section II.B builds the full circuit of Fig. 3(b) from two of the half circuits of Fig. 3(a), so the two halves of the strip are equal. In the nested reading they differ in width and length.
3. Section IV loads "the middle point of the folded strip-line" with the series LC, and Sections I and II.A ask for a single metal layer. The mirrored reading reaches its middle point in TopMetal2; the nested one needs a second layer under the inner bar.
4. A mirror-symmetric strip in one metal layer crosses its axis once, so only one of its bars can span the axis. Three nested bars, as Table I's lengths suggest, can't be drawn that way, so La, Lb and Lc are read as the arms' lengths.

Two facts speak for the nested reading: the lengths of Table I close as three bars one gap apart, and the Introduction names "a spiral inductor". The closure is an arithmetic pattern of one table, not a statement, and Tables II and III break it; the Introduction names the principle that the resonator borrows, not its drawing. The rule applied is that a reading which contradicts a statement of the text loses to one that contradicts none, and that a pattern in a table gives way to a statement.

Note that attempt 1 below, made before the project fixed its reading from the text, drew "two mirrored meanders, LA and LB at the top of the outer arms", which is the same topology. Its drawing code was replaced and its model was later found faulty, so its notch says nothing of this reading, and it had no part in the choice.

### Lengths of Tables II and III

In the chosen reading, Tables II and III give a middle arm of 264 um and an outer arm of 272 um. The bottom folds lie Lb - La = 6 um below the inner bar's lower edge, and the outer arms rise Lc - Lb = 8 um above the top folds, where LA and LB sit. In Table I the two steps are 4 and 6 um. Nothing faces across either step, so every gap between facing runs is Wg in all three tables.

| Table | Arm gaps | Arm lengths (inner, middle, outer) | Strip | Paper's outline |
| --- | --- | --- | --- | --- |
| I | 2 um | 258, 262, 268 um | 68 um by 268 um | 96 um by 294 um |
| II | 2 um | 258, 264, 272 um | 48 um by 272 um | 76 um by 296 um |
| III | 2 um | 258, 264, 272 um | 68 um by 272 um | 96 um by 296 um |

`tests/test_geometry.py` measures the gaps and the three arms' lengths on the drawn strip of each table, checks that it is one shape whose halves are mirror images, and checks that a set which breaks the reading is refused: arms not one gap apart (Wd = 19 or 21 um, We = 27 um), the captions' Wf = 2 um and Wg = 4 um with Table I's offsets, arms that do not grow outward (Lb = 258 um, Lc = 262 um), and an inner arm too short for its fold and bar. The same file keeps the nested reading's bar gaps (2 um in Table I, 4 um in Tables II and III) and checks that it is not mirror-symmetric.

### The filter's strip

The filter of the statement of work is the second filter of the paper, so its strip is Table III in the chosen reading. The series LC of Section IV joins the midpoint, the centre of the inner bar, from below.

![Table III in the chosen reading](figures/folded_line_table3.png)

## Terminals, shield and ties

| Port | Layer | Connection |
| --- | --- | --- |
| P1 | TopMetal1 | LA, through a TopVia2 array under the top of the outer left arm |
| P2 | TopMetal1 | LB, through a TopVia2 array under the top of the outer right arm |
| MID | TopMetal2 | LC, a 4 um wide lead from the centre of the inner bar straight down, between the bottom folds, through a cut in the inductor marker |
| GND | Metal1 | the shield's spine and the substrate tie under it |

The kit's LVS deck extracts the strip as `inductor3` with the nodes LA, LC, LB and the substrate, from the pins on 27/2, the labels on 27/25 and the device name on 63/0. It measures w = 2 um, s = 2 um, d = 64 um and nr_r = 1, which the schematic carries (`netlists/folded_line.spice`). The deck takes d from the extent edges of the inductor's metal that neither touch a port nor meet an edge that does. LA and LB touch the top edge, which rules out both side edges, so LC sits on the floor of the cut in the marker, above the bottom edge, and d is the bottom edge (68 um) less 2 w. With LC drawn down to the bottom edge, the deck gave d = 0. `tests/test_geometry.py` measures d on the drawn cell the same way, and checks that a port on the bottom edge leaves none.

The patterned ground shield is a set of Metal1 fingers, 2 um wide with 1 um slots, across the arms' current, on one spine at the left edge with open finger ends, so that no closed loop is left for image currents. Note that the fingers run along the folds and the inner bar, which carry current across the cell. A p+ substrate tie runs under the whole spine.

The cell measures 21,364 um2 over every layer (signoff's `folded_line.area_um2`). The geometry code refuses any drawing over the 28,400 um2 core area of the specification, and `tests/test_geometry.py` checks that 28,401 um2 is refused.

## Notch

The resonator bench (`benches/resonator.sp`) places the cell between two 50 ohm ports, leaves MID open, and sweeps from 1 to 70 GHz. Its notch must lie within 5% of 46.5 GHz (44.175 to 48.825 GHz) and be at least 20 dB deep.

Attempts 1 to 5 ran the earlier readings; attempts 6 to 9 run the chosen reading on the corrected model (the cross-section coupling, the ladder inductance counted once, the ground capacitance along the pieces, the leads, the vias and the oxide loss). The notch tests the model only: a miss is traced in the model, and never changes the reading.

| Attempt | Reading and model | Notch | Depth | Record |
| --- | --- | --- | --- | --- |
| 1 | two mirrored meanders, an earlier model | 74.7 to 78.8 GHz | | `doc/notch/attempt_1.md` |
| 2 | nested, ground capacitance at LA, LB and LC | 51.65 GHz | 34.0 dB | `doc/notch/attempt_2.md` |
| 3 | nested, ground capacitance along the strip | 53.90 GHz | 7.9 dB | `doc/notch/attempt_3.md` |
| 4 | nested; coupling from a cross-section solve, ladder inductance counted once, ground capacitance along the strip | 53.20 GHz | 10.8 dB | `doc/notch/attempt_4.md` |
| 5 | nested, as 4 with the P1, P2 and MID leads, via resistance and oxide loss | 54.70 GHz | 10.4 dB | `doc/notch/attempt_5.md` |
| 6 | mirrored (chosen), the model of 5 | none from 10 to 70 GHz; 130.00 GHz past the band | 12.49 dB | `doc/notch/attempt_6.md` |
| 7 | as 6, with nitride filling the arms' gaps (coupling times 1.384) | 113.25 GHz | 16.68 dB | `doc/notch/attempt_7.md` |
| 8 | as 6, with twice the ground capacitance | 124.60 GHz | 11.03 dB | `doc/notch/attempt_8.md` |
| 9 | as 6, with the ends and bends (coupling times 1.05, inductance times 0.99) | 127.70 GHz | 12.74 dB | `doc/notch/attempt_9.md` |

The committed model is that of attempt 6. `make standin` runs the resonator bench on the schematic (signoff runs no bench on the extracted cell, see the README), and finds no notch from 10 to 70 GHz at any corner, so the `notch_frequency` and `notch_depth` rows read "not measured" and stand open in `signoff/pending`. The figures past 70 GHz come from `doc/notch/wide_sweep.sp` and `doc/notch/trace.py`; the ladders are fitted from 10 to 70 GHz, so they are estimates. The chosen reading reaches the window only with about eight times the solved coupling (attempt 9), so the row is recorded as out of reach after attempts 6 to 9.

`doc/notch/other_reading.py` runs the nested reading through the same code: 54.70 GHz and 10.39 dB at typical, attempt 5's figure. It is printed as a study and did not change the choice. Note that this is the strongest fact against the chosen reading: on the same model the nested reading comes 2.4 times closer to the paper's notch. By the rule above, only new evidence from the text changes the reading, so the miss stands open (`budrf:study:reading_against_notch` in `signoff/pending`).

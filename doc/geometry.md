# Folded strip-line geometry

The `folded_line` cell is the resonator of Section II of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems*, drawn on TopMetal2 with the dimensions of its Table I. The paper's figures are not available, so you need a reading of Fig. 2 to turn the ten dimensions Wa to Wg and La to Lc into a drawing. This page gives the rule by which a reading is chosen, holds three readings against the text and against the measured resonator, and gives the one chosen. You draw the cell with `make gds`, and `budrf.primitives.folded_line` holds the code: `HalfTurnLine` is the chosen reading (`FoldedLine`), and `MirroredLine` and `NestedLine` are kept, drawn and tested beside it.

## The rule

1. A reading that contradicts a statement of the text is out.
2. Among the rest, the measured figures decide, in this order: the Table I notch (46 GHz measured, 47 GHz simulated, Section V), then the Lc sweep (172 to 272 um moving the resonance from 72 to 46 GHz, Section II.C), then the Table II zero (58 GHz, which Section III says the resonator alone sets).
3. A reading is never tuned. It takes Tables I to III as printed, and every gap between facing runs is Wg.
4. The model stands on checks whose outcome does not depend on which reading is right: the coupling against Hammerstad and Jensen's and Wheeler's microstrip formulas on straight strips (`tests/test_capacitance.py`), the drawn strip's inductance against partial sums and a filament solve of the same drawing (`tests/test_strip_model.py`), the current crowding against hand estimates (`tests/test_proximity.py`). So the measured figures judge the reading, and never tune the model or the reading.

Note that the resonator of Section II is a two-port: Section V measures it from P1 to P2 with nothing at its midpoint. A reading whose midpoint lead, needed only by the second filter, takes a second layer therefore contradicts no statement about the resonator.

The rule replaces an earlier one, under which the reading was fixed from the text alone and the notch tested only the model. That rule kept the mirrored reading, whose notch lies 2.8 times too high, and declared the window out of reach after attempts that traced only the model (the design review, third round, finding 15).

## What the text says about the shape

Each row is a statement of the paper, or a fact of its tables, and how each reading meets it. A "yes" means the reading agrees, "no" that it contradicts the statement, and "either" that the statement does not tell the readings apart.

| Where | Statement or fact | Mirrored | Nested | Half turn |
| --- | --- | --- | --- | --- |
| Section I | "By taking advantage of the inherent self-coupling inside a spiral inductor, a resonator is designed" | either: it names the principle that the resonator borrows | yes: the runs nest as in a spiral | yes: each half winds inward from its port to the midpoint, as a spiral does |
| Section I | "it is desirable to design a planar structure that can be implemented using single metal layer only" | yes: the strip and the lead from its midpoint are one TopMetal2 shape | yes for the strip; the midpoint is closed in by the outer U | yes for the strip; the midpoint is closed in by the inner folds, and a lead out of the strip's opening takes a second layer |
| Section II.A | "the resonator has a symmetrical structure and consists of a symmetrically folded strip-line" | yes: mirror images about the axis | no: the strip runs from the outer left arm to the inner right arm, and its folds join different arms | yes: the strip is its own image under a half turn about the midpoint; "symmetrical" does not say mirror |
| Fig. 1 caption | "ground shielding is removed for better visibility" | either | either | either |
| Section II.B | "the folded meander line can be split into two parts, which are colored in black and red", with "capacitive coupling between two parts through edge coupling" | weakly: every arm's neighbours lie in its own half, and the halves face each other only across the 32 um opening | either | yes: neighbouring arms belong to different halves, so the two parts couple along every gap |
| Section II.B, Fig. 3 | "the simplified full-circuit model ... consists of two half-circuit models presented in Fig. 3(a)" | yes: the halves are equal | no: one half holds the 8 um outer U, the other the 2 um inner U | yes: the halves are equal |
| Section II.C | "three physical parameters, Lc, Wg, and Wf, can be used to adjust the frequency response"; Lc is the coarse tuning | either | either | either |
| Section II.C | Lc swept from 172 to 272 um with Wg and Wf fixed | either: La and Lb must move with Lc | either | either: La and Lb must move with Lc |
| Fig. 5 captions | Wf = 2 um and Wg = 4 um, the reverse of Table I | either: with Table I's offsets the captions' values overlap the arms, so the table is taken | either | either |
| Tables I to III | Wc + Wa + Wg = Wd and Wd + Wf + Wg = We | yes: offsets from the axis, arm widths, one gap Wg | yes | yes |
| Table I | La + Wa + Wg = Lb and Lb + Wf + Wg = Lc | no meaning: the arms' ends are staggered | yes: the three bars sit one gap apart | no meaning: Lb - La - Wg is the outer folds' height |
| Tables II and III | Lb - La = 6 um and Lc - Lb = 8 um | yes: the stagger is 6 and 8 um | no: the bars sit 4 um apart while the arms are 2 um apart, so not every facing gap is Wg | yes: the outer folds are 4 um high, and every facing gap is Wg |
| Section V and the Abstract | outlines of 0.096 by 0.294 mm (resonator), 0.076 by 0.296 mm and 0.096 by 0.296 mm (filters) | yes: 68 by 268 um in Table I | yes: 68 by 276 um | yes: 68 by 270 um |
| Section IV | "loading a series-LC network in the middle point of the folded strip-line" | yes: the centre of the inner bar | yes, through a second layer | yes: the centre of the centre bar, the strip's centre of symmetry |
| Section V | the resonator measured from P1 to P2, its notch at 46 GHz (47 GHz simulated), 28 and 25 dB deep | judged by the study below | judged by the study | judged by the study |

The nested reading is out: it contradicts Section II.A and Fig. 3, and in Tables II and III its bars face each other across 4 um. The mirrored and half-turn readings contradict no statement, so the measured figures decide between them.

## The three readings

All three take the widths the same way: each side of the opening has three arms, inner (Wa wide, its inner edge Wc from the axis), middle (Wf, Wd) and outer (Wb, We), one gap Wg apart. They differ in how the arms are joined and in what La, Lb and Lc measure.

**Half-turn reading** (chosen). The two halves of the strip are the same shape, one turned by half a turn about the midpoint, and they interleave, so that neighbouring arms belong to different halves. The first half starts at LA on top of the outer left arm, runs down it, along the bottom outer fold to the middle right arm, up it, along the top inner fold to the inner left arm, down it to the centre bar, and along the bar to the midpoint. The second half is the first turned by half a turn, and ends at LB at the bottom of the outer right arm. The origin is the midpoint, at the centre of the centre bar.

| Length | Half-turn reading | Table I |
| --- | --- | --- |
| La | the inner pair's height: the inner left arm, the centre bar and the inner right arm, end to end | y = -129 to 129 um |
| Lb | a middle arm, from the outer fold's outer edge to the inner fold's outer edge | y = -133 to 129 um (right arm) |
| Lc | an outer arm, from the outer fold's outer edge to its port end | y = -133 to 135 um (left arm) |
| Lb - La - Wg | the outer folds' height | 2 um (4 um in Tables II and III) |

![The chosen reading of Table I with La, Lb and Lc](figures/folded_line.png)

![The right arms with the widths, gaps and offsets](figures/folded_line_widths.png)

| Dimension | Table I | Where it is drawn |
| --- | --- | --- |
| Wa | 2 um | inner arms (x = 16 to 18 um), inner folds and the centre bar |
| Wb | 8 um | outer arms, x = 26 to 34 um |
| Wc | 16 um | axis to the inner edge of the inner arms |
| Wd | 20 um | axis to the inner edge of the middle arms, x = 20 to 24 um |
| We | 26 um | axis to the inner edge of the outer arms |
| Wf | 4 um | width of the middle arms |
| Wg | 2 um | every gap between facing runs: between the arms, and between the inner and outer folds (y = 129 to 131 um) |

**Mirrored reading.** One strip folded the same way in both halves. It starts at LA on top of the outer left arm, runs down it, folds at the bottom into the middle arm, runs up it, folds at the top into the inner arm, runs down it, and crosses the axis on the inner bar, whose centre is the midpoint. The right half is the mirror image and ends at LB. La, Lb and Lc are the lengths of the inner, middle and outer arms, each from edge to edge with the folds at its ends.

![The mirrored reading of Table I](figures/folded_line_mirrored.png)

**Nested reading** (of attempts 2 to 5 in the notch table below). One strip folded into three nested U shapes that open upward, run as one spiral: LA on the outer left arm, round the outer U, into the middle U at the top right, round it, into the inner U at the top left, round it, to LB on the inner right arm. La, Lb and Lc run from the top of the arms to the inner, middle and outer U's bars, and LC is taken from the middle of the middle U's bar on TopMetal1 under the inner bar.

![The nested reading of Table I](figures/folded_line_nested.png)

`tests/test_geometry.py` checks, on Tables I, II and III, that each reading is one shape with the symmetry it claims (the mirrored reading its mirror image, the half-turn reading its image turned by half a turn, the nested one neither), that every gap between facing edges closer than 3 Wg is Wg (a listed miss for the nested reading on Tables II and III, where its bars sit 4 um apart), that the drawn arms have the lengths above, and that a set that breaks each reading is refused: arms not one gap apart, the captions' Wf and Wg, outer folds with no height (Lb = La + Wg), outer arms that end inside the folds (Lc < 2 Lb - La), an inner arm too short for its fold and half the bar, and an opening too narrow for LC's hole, with the sets just inside each bound drawn.

Each reading's test cell passes the kit's DRC and LVS on Tables I, II and III. Table I of the chosen reading is the committed cell, run by `signoff run signoff/primitives.toml` on this checkout. Each other pair was run as `signoff run signoff/primitives.toml --only drc,lvs` on a copy of this checkout whose `FoldedLine` and default table were changed, with its netlists rebuilt and copied over the committed ones:

| Reading | Table I | Table II | Table III |
| --- | --- | --- | --- |
| half turn | pass, 21,512 um2, d = 664 um | pass, 15,929 um2, d = 632 um | pass, 21,809 um2, d = 672 um |
| mirrored | pass, 21,364 um2, d = 64 um | pass, 15,821 um2, d = 44 um | pass, 21,661 um2, d = 64 um |
| nested | pass, 21,377 um2, d = 56 um | pass, 15,830 um2, d = 36 um | pass, 21,674 um2, d = 56 um |

The first run of the half-turn reading on Tables II and III failed LVS: the deck extracted no `inductor3`, because the LA and LB labels sat at the centres of their pads, outside the marker, and the deck looks for a port's name on the pad's part inside it. Each label now sits at the centre of its port's part inside the marker, and `tests/test_geometry.py` finds every port by its name as the deck does, for every reading on every table, with a planted label outside the marker that leaves no port.

## The study

`make readings` draws every reading on Tables I, II and III and on Table I with Lc at 172, 222 and 272 um (La and Lb moved with Lc by Table I's steps, Lc - 10 and Lc - 6), extracts each as `make extract` does, sweeps |S21| from 1 to 150 GHz with MID open, and writes `doc/readings.md`. It took about six minutes on three workers here and is not part of CI; `tests/test_readings.py` runs the chosen reading's Table I case and checks its notch and depth against the committed report within 1%. These figures come from that report, at typical:

| Case | Paper | Mirrored | Nested | Half turn |
| --- | --- | --- | --- | --- |
| Table I | 46 GHz, 28 dB measured | none from 10 to 70 GHz; 130.00 GHz, 12.49 dB | 54.70 GHz, 10.39 dB | 41.25 GHz, 4.31 dB |
| Lc = 172 um | 72 GHz | none deeper than 3 dB | 83.60 GHz, 9.58 dB | 61.40 GHz, 3.65 dB |
| Lc = 222 um | between 72 and 46 GHz | 117.70 GHz, 3.48 dB | 65.65 GHz, 10.08 dB | 48.90 GHz, 4.01 dB |
| Lc = 272 um | 46 GHz | 128.15 GHz, 12.35 dB | 53.95 GHz, 10.42 dB | 40.70 GHz, 4.34 dB |
| Table II | zero at 58 GHz | 94.40 GHz, 5.00 dB; 135.90 GHz, 18.50 dB | 56.65 GHz, 19.34 dB | 49.65 GHz, 5.42 dB |
| Table III | none for the strip alone | 95.10 GHz, 3.95 dB; 129.25 GHz, 12.40 dB | 54.30 GHz, 9.78 dB | 41.05 GHz, 4.30 dB |

Dips past 70 GHz lie past the ladders' fitted band and are estimates; the report marks them.

## The choice

By the rule, the half-turn reading is chosen:

1. The nested reading is out by the text (Section II.A, Fig. 3, and 4 um bar gaps in Tables II and III), although it comes closest to the Table II zero.
2. On the Table I notch, the half-turn reading lies 11.3% below 46.5 GHz, and the mirrored reading has no dip from 10 to 70 GHz and its deepest at 130.00 GHz, 180% above.
3. The Lc sweep and the Table II zero agree: the half-turn reading moves from 61.40 to 40.70 GHz as Lc goes from 172 to 272 um (a ratio of 1.51, against the paper's 72 to 46 GHz, 1.57), and dips at 49.65 GHz on Table II; the mirrored reading shows no dip at 172 um and none under 94 GHz on Table II.

The half-turn reading still misses. Its Table I notch (41.25 GHz) lies below the window of the `notch_frequency` row, its dip is 4.31 dB deep against at least 20 dB, its Lc = 172 um case is 15% below 72 GHz, and its Table II dip is 14% below 58 GHz. These are listed under the notch below and in `signoff/pending`.

### Lengths of Tables II and III

In the chosen reading, the outer folds are Lb - La - Wg high: 2 um in Table I, 4 um in Tables II and III. The outer arms reach Lc - 2 Lb + La past the outer folds at their port ends (2 um in all three tables), where nothing faces them. Every gap between facing runs is Wg in all three tables.

| Table | Facing gaps | Inner pair, middle arm, outer arm | Strip | Paper's outline |
| --- | --- | --- | --- | --- |
| I | 2 um | 258, 262, 268 um | 68 um by 270 um | 96 um by 294 um |
| II | 2 um | 258, 264, 272 um | 48 um by 274 um | 76 um by 296 um |
| III | 2 um | 258, 264, 272 um | 68 um by 274 um | 96 um by 296 um |

### The filter's strip

The filter of the statement of work is the second filter of the paper, so its strip is Table III in the chosen reading. The series LC of Section IV joins the midpoint, the centre of the centre bar. The filter is not built yet. In this reading the bare Table III strip self-resonates at 41.05 GHz, below the filter's 56 GHz rejection row, so that zero can't come from the strip's self-resonance; the sizing must decide how it is made (`budrf:study:strip_zero` in `signoff/pending`).

![Table III in the chosen reading](figures/folded_line_table3.png)

## Terminals, shield and ties

| Port | Layer | Connection |
| --- | --- | --- |
| P1 | TopMetal1 | LA, through a TopVia2 array under the top of the outer left arm, lead going up |
| P2 | TopMetal1 | LB, through a TopVia2 array under the bottom of the outer right arm, lead going down |
| MID | TopMetal2 | LC, a 4 um wide lead from the centre of the centre bar straight down into a hole in the inductor marker, where the pin sits inside the strip's opening |
| GND | Metal1 | the shield's spine and the substrate tie under it |

The kit's LVS deck extracts the strip as `inductor3` with the nodes LA, LC, LB and the substrate, from the pins on 27/2, the labels on 27/25 and the device name on 63/0. It takes d from the extent edges of the inductor's metal that neither touch a port nor meet an edge that does. In the chosen reading LA and LB sit in notches of the marker below the outer folds' edge, and LC in a hole, so no port touches the extent and d is its whole perimeter less 2 w: w = 2 um, s = 2 um, d = 664 um and nr_r = 1, which the schematic carries (`netlists/folded_line.spice`). `tests/test_geometry.py` measures d on the drawn cell of the half-turn and mirrored readings the same way, and keeps the planted case of the mirrored reading, where a port on the measured edge left d = 0.

The patterned ground shield is a set of Metal1 fingers, 2 um wide with 1 um slots, across the arms' current, on one spine at the left edge with open finger ends, so that no closed loop is left for image currents. Note that the fingers run along the folds and the centre bar, which carry current across the cell. A p+ substrate tie runs under the whole spine.

This is the shield's pattern "across", the default. `GroundShield(rect, pattern="along")`, and the keyword `pattern` of `folded_line_cell` and `FilterLayout`, draw the other pattern, which carries the image current instead of blocking it: vertical Metal1 fingers of the same 2 um width and 1 um slots under the arms, each running through a 2 um rail across the top and the bottom of the shield, with a 2 um spine at the left and the right, so that rails and spines close a GND ring round the fingers. A p+ substrate tie runs under each spine. The "along" shield reaches 4 um past the strip on both sides, so `folded_line` grows to 22,144 um2; the filter keeps its area (18,083 um2 with the MIMs of that run), and its GND stacks join the rails in Metal1. `GroundShield` gives the fingers, rails and spines, the directions in which the pattern carries image current (`axes`, as `budrf.inductance.Plane` names them) and the fill, finger / (finger + slot) = 2/3. `budrf.extract.ground_plane` takes the plane of each ground from them, so that the "along" pattern's sheet resistance along its fingers is 0.110 ohm/sq / (2/3) = 0.165 ohm/sq. With "along" set as the default in a copy of the project, `make gds`, `signoff run signoff/primitives.toml --only drc,lvs` and `signoff run signoff/filter.toml --only drc,lvs` passed: no DRC violation on any cell, and LVS matched on all of them (density and antenna rules not run, as in every signoff run here). `budrf.rules` reported 0 violations on both layouts. `tests/test_shield.py` checks both patterns.

The cell measures 21,512 um2 over every layer (signoff's `folded_line.area_um2`). The geometry code refuses any drawing over the 28,400 um2 core area of the specification, and `tests/test_geometry.py` checks that 28,401 um2 is refused.

## Notch

The resonator bench (`benches/resonator.sp`) places the cell between two 50 ohm ports, leaves MID open, and sweeps from 1 to 70 GHz. Its notch must lie within 5% of 46.5 GHz (44.175 to 48.825 GHz) and be at least 20 dB deep.

Attempts 1 to 5 ran earlier readings and models, attempts 6 to 9 the mirrored reading on the corrected model, and attempts 10 to 14 the chosen half-turn reading on the same model, attempt 14 with the ground's image current. Each of attempts 7 to 12 traces one cause in the model; none changes the reading.

| Attempt | Reading and model | Notch | Depth | Record |
| --- | --- | --- | --- | --- |
| 1 | two mirrored meanders, an earlier model | 74.7 to 78.8 GHz | | `doc/notch/attempt_1.md` |
| 2 | nested, ground capacitance at LA, LB and LC | 51.65 GHz | 34.0 dB | `doc/notch/attempt_2.md` |
| 3 | nested, ground capacitance along the strip | 53.90 GHz | 7.9 dB | `doc/notch/attempt_3.md` |
| 4 | nested; coupling from a cross-section solve, ladder inductance counted once, ground capacitance along the strip | 53.20 GHz | 10.8 dB | `doc/notch/attempt_4.md` |
| 5 | nested, as 4 with the P1, P2 and MID leads, via resistance and oxide loss | 54.70 GHz | 10.4 dB | `doc/notch/attempt_5.md` |
| 6 | mirrored, the model of 5 | none from 10 to 70 GHz; 130.00 GHz past the band | 12.49 dB | `doc/notch/attempt_6.md` |
| 7 | as 6, with nitride filling the arms' gaps (coupling times 1.384) | 113.25 GHz | 16.68 dB | `doc/notch/attempt_7.md` |
| 8 | as 6, with twice the ground capacitance | 124.60 GHz | 11.03 dB | `doc/notch/attempt_8.md` |
| 9 | as 6, with the ends and bends (coupling times 1.05, inductance times 0.99) | 127.70 GHz | 12.74 dB | `doc/notch/attempt_9.md` |
| 10 | half turn (chosen), the model of 5; and with 4 and 8 sections an arm | 41.25 GHz; 41.25 and 41.30 GHz | 4.31 dB; 4.34 and 4.37 dB | `doc/notch/attempt_10.md` |
| 11 | as 10, with Magic's coupling on every facing pair | 49.15 GHz | 4.95 dB | `doc/notch/attempt_11.md` |
| 12 | as 10, with the inductance times 0.8 and times 0.63 (image currents in the shield) | 45.85 and 51.50 GHz | 4.62 and 5.03 dB | `doc/notch/attempt_12.md` |
| 13 | no reading: two coupled arms lumped in 1 to 16 sections | 51.70 GHz at 2 sections, 53.45 GHz at 16 | 14.43 and 12.21 dB | `doc/notch/attempt_13.md` |
| 14 | as 10, over a solid Metal1 plane and over the "along" shield, each carrying the image current | 46.30 and 45.25 GHz | 9.68 and 9.52 dB | `doc/notch/attempt_14.md` |

The committed model is that of attempt 10. `make standin` runs the resonator bench on the schematic (signoff runs no bench on the extracted cell, see the README): 41.25 GHz at typical, 39.20 GHz at worst_hot and 43.75 GHz at best_cold (the strip's capacitance follows the kit's parasitic corner, cap_cpara), 41.75 GHz at metal_low and 40.95 GHz at metal_high; 4.31 dB deep at typical, 3.69 to 4.84 dB over the corners. Both rows are missed and stand open in `signoff/pending`. Attempts 10 to 12 trace the lumping, the coupling and the inductance; none of the checked values reaches the window, and attempt 14 finds that a ground carrying the image current puts the notch in the window (46.30 GHz over a solid plane) but that the measured figures confirm no such ground within 5% (`doc/ground.md`), so the blocking shield stays drawn. `notch_frequency` is recorded as out of reach after attempts 12 to 14, with its best figure on the drawn ground, 43.75 GHz at best_cold, and the untraced gap stays open as `budrf:study:shield_image_current`. Attempt 13 finds that two sections an arm deepen the dip of two coupled arms by 2.2 dB against the converged line, while on the drawn strips finer lumping deepens the dips slightly, so the lumping does not explain the model's extra depth there; the depth row stays open, and the model's depth against a full-wave reference stays open as `budrf:study:depth_reference`.

`doc/notch/trace.py` gives the figures of attempts 10 to 12, `doc/notch/depth_case.py` those of attempt 13, and `budrf.readings --ground` those of attempt 14. `doc/notch/wide_sweep.sp` sweeps the committed model to 150 GHz.

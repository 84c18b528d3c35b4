# Current crowding in close strips

At 28 GHz the skin depth of TopMetal2 (11 mohm/sq over 3 um) is 0.55 um. When two strips run side by side with opposing currents, as neighbouring arms of the folded strip-line do, the current gathers at the facing edges and each strip's resistance rises above that of a lone strip. The extraction takes this into account, because every piece's ladder is fitted by `budrf.inductance.fit_ladder` to a filament solve of the piece together with its straight continuations and the parallel pieces less than 12 um away (`budrf.extract.neighbours`). The `inductor3` model in `models/inductors.spice` therefore carries the crowding. The straight line of `inductor2` has no neighbours and is fitted alone.

This page checks the effect on a plain case of two TopMetal2 strips, each 10 um wide, 3 um thick and 200 um long, placed 2 um apart. The length is close to that of the Table I arms (258 um to 268 um). You reproduce every figure below on this checkout with

```
OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 .venv/bin/python -m pytest tests/test_proximity.py -s
```

which runs in about 3 s. The solves use the default grid of `group_response` (16 cells across, 10 through) unless stated.

## Results at 28 GHz

The current width is the width over which a uniform skin current, at a surface resistance of 60.4 mohm/sq, gives the same loss. The DC resistance is 1.100 mohm/um, and at 1 MHz both pairs agree with the isolated strip to within 0.001 %.

| Case | Resistance (mohm/um) | Current width (um) | Ratio to the isolated strip |
| --- | --- | --- | --- |
| Isolated strip, filament solve | 3.189 | 18.9 | 1 |
| Strip of the opposing pair, filament solve | 5.216 | 11.6 | 1.636 |
| Strip of a pair with currents in the same direction, filament solve | | | 1.119 |
| Isolated strip, hand estimate | 2.958 | 20.4 | |
| Strip of the opposing pair, hand estimate | 6.313 | 9.6 | 2.134 |
| Ladder fitted with the neighbour | 5.184 | | 1.626 |
| Ladder fitted alone | 3.172 | | 0.995 |

The close-pair resistance ratio is 1.64, so every strip of the pair loses 64 % more than it would alone. A conformal-map figure of about 1.4 has been quoted for this pair, which is below the solve.

The ladder fitted with the neighbour (`fit_ladder(bar, [neighbour], currents=[1, 1])`) is 0.6 % below the pair solve, and its fit errors over 10 to 70 GHz are 0.81 % in resistance and 0.31 % in inductance. The ladder fitted alone matches the isolated strip but is 39 % below the pair. The test requires the first within 2 % and the second more than 30 % off.

The crowding grows with frequency, as the current widths show.

| Frequency | Ratio | Isolated current width (um) | Pair current width (um) |
| --- | --- | --- | --- |
| 1 MHz | 1.000 | | |
| 7 GHz | 1.475 | 17.8 | 12.1 |
| 28 GHz | 1.636 | 18.9 | 11.6 |
| 112 GHz | 1.742 | 19.6 | 11.3 |

On a grid of 32 by 20 cells the ratio at 28 GHz is 1.6385 against 1.6356, a change of 0.18 %. The test allows 0.5 %.

## Hand estimates

Both estimates are written out in the test and use no part of the filament code. They apply Wheeler's incremental inductance rule, in which the resistance per unit length is the surface resistance over mu0 times the rate at which the outer inductance rises as every wall recedes into the metal.

For the isolated strip, the equivalent radius of the cross-section is taken as proportional to w + t. The constant drops out, and the resistance is the surface resistance over a current width of pi (w + t) / 2, which is 20.4 um against the 26 um perimeter.

For the pair, the line capacitance is split into the facing sidewalls as parallel plates (t / s) and the two mouths of the gap, which together see the field of thin coplanar strips in the small-gap form of the conformal map, (2 / pi) ln(4 (s + 2 w) / s). The inductance follows as mu0 eps0 over the capacitance.

The estimates hold to first order in the skin depth over the smallest dimension, and that quotient is 0.27 for the 2 um gap, so the test accepts 30 %. A factor of 2 either way still fails, and the test checks that too. The solve is 7.8 % above the isolated estimate and 17.4 % below the pair estimate, so both pass. Their errors lie on opposite sides, so the solve's ratio of 1.64 is 23 % below the hand ratio of 2.13. The test holds the ratio to the hand value within the same 30 %, and a factor of 2 either way fails it.

Note that the isolated current width of the solve closes on the hand value as the skin depth shrinks (19.6 um at 112 GHz against 20.4 um), while the pair's stays near 11.3 um against 9.6 um. This points to the split of the pair's capacitance into plates and thin-strip fringes, rather than the finite skin depth, as the main error of the pair estimate.

## Effect on insertion loss

The conductor loss of a line section is proportional to its series resistance. A model that treated each arm as alone would put the metal loss of a pair like this one about 39 % low at 28 GHz. Because the `inductor3` ladders are fitted with their neighbours, the insertion loss that the benches report on the extracted model already contains the crowding. The filter benches were not rerun for this page, and the ratio was not computed for the actual arms of the strip-line, which are 2 um to 8 um wide at 2 um gaps.

## Not modelled

- The patterned Metal1 ground shield and the substrate under it. Their image and eddy currents are left out of both the solve and the ladders. A solid plane below the strips would draw current to the lower faces and change the ratio.
- More than two strips. A third strip beside either one changes the current distribution.
- Bends and strip ends. Both solves are of straight parallel bars.
- The metal's internal build-up and surface roughness. TopMetal2 is taken as one uniform conductor at the target sheet resistance, and the other corners of `metal_scale` were not run.
- Radiation. The oxide's loss is carried by the `inductor3` model beside each capacitor and does not enter a resistance.

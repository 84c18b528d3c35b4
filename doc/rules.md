# Own rule checks

`budrf.rules` measures two of the kit's rules with its own code, beside the kit's KLayout deck: the latch-up rule LU.b and the spacing rules for wide lines on Metal1 to Metal5 and TopMetal2. It reads a GDS, flattens its single top cell and measures each rule on the flat shapes. Every rule value is taken by name from the kit's default DRC rule values (`sg13g2_tech_default.json` under the rule decks of the kit's KLayout tech), so a change of a value there moves the check without a change of code.

## Running the checks

You run the checks on one or more layouts with

```
OMP_NUM_THREADS=1 .venv/bin/python -m budrf.rules build/gds/*.gds
```

The script prints one line for each rule and file, with the count of violations and the centre of each violation in um, and a last line with the totals.

```
build/gds/folded_line.gds LU.b: 0
build/gds/folded_line.gds M1.e: 0
...
rules: 0 violations in 2 files
```

It exits with 1 when any rule is violated, when a file is missing or can't be read as a layout, or when a file has more or fewer than one top cell, and with 0 otherwise. A file that can't be checked is named on standard error and counted on the last line (for example `rules: 0 violations in 1 files, 1 not read`), so it never passes. The script also exits with 1 when it can't read the rule values or finds one of their keys missing.

## Rules

A line is wide when it is wider than the width of its rule. The script, like the kit's deck, finds the wide parts by shrinking the layer by half the width and growing it back, so a line of exactly that width is not wide. The space is measured in the Euclidean metric from any edge of the layer to a facing edge of a wide part, and a gap counts when the two edges face each other over more than the run. A gap between two wide lines is reported once.

| Rule | Layer | Space (um) | Wider than (um) | Run above (um) | Keys | Kit's deck |
| --- | --- | --- | --- | --- | --- | --- |
| M1.e | Metal1 (8/0) | 0.22 | 0.3 | 1.0 | `M1_e`, `M1_e_w`, `M1_e_cr` | 5.16 Metal1, table `metal1` |
| M1.f | Metal1 | 0.6 | 10.0 | 10.0 | `M1_f`, `M1_f_w`, `M1_f_cr` | 5.16 Metal1 |
| M2.e to M5.e | Metal2 (10/0), Metal3 (30/0), Metal4 (50/0), Metal5 (67/0) | 0.24 | 0.39 | 1.0 | `Mn_e`, `Mn_e_w`, `Mn_e_cr` | 5.17 Metaln, table `metaln` |
| M2.f to M5.f | Metal2 to Metal5 | 0.6 | 10.0 | 10.0 | `Mn_f`, `Mn_f_w`, `Mn_f_cr` | 5.17 Metaln |
| TM2.bR | TopMetal2 (134/0), wide parts outside IND (27/0) | 5.0 | 5.0 | 50.0 | `TM2_bR`, `TM2_bR_w`, `TM2_bR_cr` | 5.25 TopMetal2, table `topmetal2`, recommended rules |

LU.b asks that every part of an N+ area outside a well lie within 20 um (`LU_b`) of a substrate tie. The kit's deck holds it in 7.2 Latch-up (table `latchup`). The script derives the layers as the kit's layer definitions do.

| Layer | Derivation |
| --- | --- |
| PWell | everything outside NWell (31/0) and PWell:block (46/21) |
| N+ Activ | Activ (1/0) in PWell, outside pSD (14/0) and nSD:block (7/21) |
| pSD tie | Activ in PWell and inside pSD |

The kit's deck also reads the rule values of the PyCell library's tech JSON, but it lets the default values win for every key that both hold, and both hold the values above.

TM2.bR is a recommended rule. The kit's deck runs it unless you pass `--no_recommended` to its runner.

## Where the readings of LU.b differ

The script grows every tie by a circle of 20 um radius and reports each part of N+ Activ that lies outside all grown ties. The kit's deck reads the rule differently in three ways.

1. The deck flags an N+ polygon only when no part of it touches a grown tie (`not_interacting`). A strip that starts within 20 um of a tie and runs on beyond it passes the deck, while the script reports the part beyond 20 um, as the statement of the rule asks.
2. The deck grows a tie in 40 steps of 0.5 um with octagon corners. The result is an octagon whose corners reach about 21.65 um (20 um divided by cos 22.5 degrees) from a tie's corner, so N+ Activ up to 1.65 um past the limit passes the deck in those directions. The script's circle has 256 corners and differs from a true circle by about 2 nm at most, below the 5 nm grid. Both reach exactly 20 um square to a tie's edge.
3. The deck removes from PWell a 1 nm ring along the edge of DigiSub (60/0). The script does not read DigiSub.

## Planted cases

The cases are drawn at test time by `tests/cases/rule_cases.py`, one GDS for each rule with its cases far apart, into a temporary folder. You draw them into a folder of your own with `.venv/bin/python tests/cases/rule_cases.py FOLDER`. Every spacing case is a wide line beside a narrow one (0.2 um on Metal1 to Metal5, 2 um on TopMetal2), and each rule has one case just past its limit and one at each of its three limits. The limits are those of the statement of work, not read from the kit, so a change in the kit's values shows up as a failing case. Every LU.b case has its own 1 by 4 um tie, with pSD 0.1 um beyond its Activ.

The verdicts below come from one run of `OMP_NUM_THREADS=1 .venv/bin/python -m pytest -q tests/test_rules.py` on this checkout (178 passed in about 40 s), with the klayout 0.30.14 Python module for the script and the kit's runner on KLayout 0.30.8 for the deck. The runner ran once on each file with `--mp=1 --density_thr=1`, on the tables `latchup`, `activ` and `psd` for the LU.b file and on the metal table for the others, with the recommended rules on. Apart from the verdicts below, those tables reported nothing (no Act.a, Act.b, pSD.c1, width or minimum space marker), and their logs show that every compared rule was executed.

| Case | Drawn | Script | Kit's deck |
| --- | --- | --- | --- |
| LU.b past | N+ Activ 0.3 by 2 um, 20.1 um from the tie | flagged | flagged |
| LU.b inside | N+ Activ 0.3 by 2 um, its far edge 19.9 um from the tie | clean | clean |
| LU.b long strip | N+ Activ from 10 to 40 um from the tie | flagged | clean |
| LU.b off axis | N+ Activ 0.3 by 0.3 um, 20.5 um from the tie's corner at 22.5 degrees | flagged | clean |
| M1.e past | width 0.31, run 1.1, space 0.215 um | flagged | flagged |
| M1.e at space, at width, at run | space 0.22, width 0.30 or run 1.0 um, the rest as past | clean | clean |
| M2.e to M5.e past | width 0.40, run 1.1, space 0.235 um | flagged on each | flagged on each |
| M2.e to M5.e at space, at width, at run | space 0.24, width 0.39 or run 1.0 um | clean | clean |
| M1.f past | width 10.01, run 10.1, space 0.595 um | flagged | flagged |
| M1.f at space, at width, at run | space 0.6, width 10.0 or run 10.0 um | clean | clean |
| M2.f to M5.f past | width 10.01, run 10.1, space 0.595 um | flagged on each | flagged on each |
| M2.f to M5.f at space, at width, at run | space 0.6, width 10.0 or run 10.0 um | clean | clean |
| TM2.bR past | width 5.01, run 50.1, space 4.995 um | flagged | flagged |
| TM2.bR at space, at width, at run | space 5.0, width 5.0 or run 50.0 um | clean | clean |
| TM2.bR past, in IND | as past, both lines inside IND | clean | clean |

The script and the deck agree on every case except the two LU.b cases that show the first two differences of reading above, and the tests require exactly these two differences. The tests also require that the command line fails on a missing GDS, on a GDS of random bytes, on a GDS with two top cells and without the rule values.

The deck was not run in full on the planted cases. Its density, antenna and extra rules were left out, and the sparse cases would fail the density rules.

## The project's layouts

The script was run on the layouts of `make gds` with `.venv/bin/python -m budrf.rules build/gds/*.gds`, and it reported 0 violations in 4 files. The kit's runner on the tables `latchup`, `metal1`, `metaln` and `topmetal2` of the same four files reported nothing either.

| Layout | Script | Note |
| --- | --- | --- |
| bias_resistor | 0 on every rule | It holds no N+ Activ, so LU.b has nothing to measure. |
| folded_line | 0 on every rule | It holds no N+ Activ (its only Activ is a 2 by 272 um pSD tie), so LU.b has nothing to measure. All but 104 um² of its TopMetal2 lies inside IND. Measured without the IND exclusion, TM2.bR would mark the two 2 um gaps that run 268 um beside the wide arms at x = -25 and 25 um. |
| mim_capacitor | 0 on every rule | Its Metal5 is one shape (the bottom plate and its lead), so no gap is measured, and it holds no Activ. |
| npn_pair | 0 on every rule | Its four N+ Activ areas lie wholly within 20 um of its two pSD ties. |

# Filter sizing

The two-zero filter is the second filter of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems* (Section IV, Fig. 12). It is sized in two steps. The paper's equations (`budrf.equations`) give a starting point, and a solve on the whole loaded circuit (`budrf.sizing`), with the drawn strip's own three-port in place of the paper's half circuits, gives the element values. `make size` runs both and writes `designs/filter.toml`, which the schematic writers read. You never edit the design file by hand.

## Circuit

| Node or element | Connects | Drawn as |
| --- | --- | --- |
| C2 | IN to A, and B to OUT | kit `cap_cmim`, top plate at A and B |
| C3 | A to GND, and B to GND | kit `cap_cmim`, top plate at A and B |
| strip-line | A through its midpoint M to B | `inductor3` (la = A, lc = M, lb = B, sub = GND), the half-turn reading on TopMetal2 |
| midpoint branch | S to M | `inductor2` (la = S, lb = M, sub = GND): the 30 um by 6 um midpoint line of TopMetal2, the strap into Cs and Cs's Metal5 return to its GND pin, in series |
| Cs | S to GND | kit `cap_cmim` |

| Port | Meaning |
| --- | --- |
| IN | input, 50 ohm |
| OUT | output, 50 ohm |
| GND | ground and substrate |

The strip's model values sit on the `inductor3` instance. `make size` takes them from the `folded_line` test cell drawn with the filter's dimensions and extracted as `make extract` does, with the test cell's leads. `make resize` then takes them from the filter's own extraction, with the filter's leads to A, B and M, and the design file holds those. The midpoint branch's values sit on the `inductor2` instance, from the branch as the filter draws it. Every capacitor of the model follows the kit's parasitic corner, `cap_cpara`, which moves with the MIM's corner.

## The strip

The strip is one of the paper's own: Table III, or Table I's resonator with Lc swept as in Section II.C (La = Lc - 10 um, Lb = Lc - 6 um, Fig. 5(a)). Table I and Table III share every width and gap. `make size` draws and extracts each candidate, runs the whole sizing on it, and keeps the first, in the order below, whose solve holds every row at the sign-off corners.

| Strip | Notch of the bare strip, MID open | Least margin of the holds at the sign-off corners | Worst margin with aims and inductance tolerance |
| --- | --- | --- | --- |
| Table III | 41.05 GHz | -8.62 | -9.82 |
| Table I, Lc = 222 um | 48.90 GHz | -7.03 | -9.68 |
| Table I, Lc = 172 um | 61.40 GHz | +0.27 | -9.03 |

Table III resonates at 41.05 GHz in the chosen reading, below the 56 GHz row, and no feed makes up for it. The shortest strip of Section II.C's sweep is taken. Its notch of 61.40 GHz moves to 57.7 GHz in the loaded filter, and the filter's lower zero lies at 21.0 GHz (the local minima of |S21| in the solve's nodal analysis at typical, `make resize`). Equation (17) with the solved Cs and the midpoint branch alone would put the lower zero at 43.9 GHz, so the lower zero comes from the interleaved halves together with the midpoint branch, not from Ls and Cs alone.

## Equations

The paper's half circuit (equation (1): L2 beside L1 in series with C1) is fitted to the drawn strip with M grounded and A and B driven in antiphase, from 5 GHz to 0.9 times the notch. The fit gives L1 = 119.2 pH, L2 = 158.0 pH and C1 = 29.1 fF, with a largest error of 19% of |Y|. Equation (2) then puts the zero at 56.08 GHz against the drawn strip's 61.40 GHz. The sizing takes f0 from the drawn strip and prints (2) beside it.

| Step | Equation | Value |
| --- | --- | --- |
| upper zero | drawn strip's notch; (2) on the fitted half circuit | 61.40 GHz; 56.08 GHz |
| feed bound at 28.5 GHz, drawn L1, L2, C1 | (4) against (14) | 164.6 fF left for C2 + C3, at least 223.4 fF needed |
| joint solve at 28.5 GHz, FBW = 5/28.5, g0 = 1, g1 = 2 | (4), (13), (14), (15) with L1 + L2 from (2) | L1 = 140.7 pH, L2 = 90.6 pH, C2 = 47.3 fF, C3 = 263.5 fF |
| susceptance slope and external Q | (10), (9); (12) | b = 34.72 mS, Qex = 3.47; 8.06 |
| lower zero at 20 GHz with the branch's Ls = 67.9 pH | (17) | Cs = 933 fF |

The feed bound fails on the drawn strip, so no C2 and C3 that meet (13) and (14) exist for it. The joint solve finds a solution only by moving inductance from L2 to L1, which the drawn strip can't do. Its values are therefore the starting point of the loaded solve and nothing more. Equation (11) is printed by `make paper` and never used, because its last term is in F ohm. Equation (9) is checked against a numerical derivative of the loaded admittance in `tests/test_equations.py`.

## Loaded solve

The loaded solve works on the whole filter: the drawn strip's three-port admittance from its model in ngspice at each metal and parasitic corner, the midpoint branch's impedance, each MIM as the kit's `cap_cmim` (1.5 fF/um2 scaled by the corner, 40 aF/um of edge, 55 mohm), and, in `make resize`, the extraction's wiring capacitance between the filter's nets (that at S beside Cs). It chooses C2, C3 and Cs against these bounds.

| Figure | Held at every corner | Aimed at typical |
| --- | --- | --- |
| peak | 26 to 31 GHz | 27 to 30 GHz |
| insertion loss | at most 3.5 dB | at most 3.2 dB |
| return loss, 27 to 30 GHz | at least 10 dB | |
| rejection at 14 GHz | at least 20 dB | at least 23.5 dB |
| rejection at 56 GHz | at least 20 dB | |

The sign-off corners are the five locked ones and four of the project's own, cap_wcs and cap_bcs at both ends of the TopMetal2 sheet resistance (`metal_scale` = 0.6818 and 1.3182). The solve first asks for 0.5 dB or GHz on every hold at these corners, where a shortfall costs ten times more than anything else. It then serves the aims and the same holds with all inductance of the strip and the midpoint line at both ends of its tolerance, 0.76 and 1.01 times, by maximising the worst of them. The MIMs are then snapped to square sides on the kit's 5 nm grid, and the schematic is run through the `sparam` bench in plain ngspice at every corner. Where a figure misses, the next pass moves the solve's figures by what ngspice read past them and solves again, at most 8 passes, and stops early where ngspice already reads what the solve predicts.

On the test cell's strip, with the midpoint branch as the filter draws it, `make size` held every row at every sign-off corner with 0.27 to spare. `make resize` then solved again on the filter's own extraction and gave the MIMs below, which hold every row with 0.27 to spare (the return loss at cap_bcs_metal_low), and a second `make resize` on the layout drawn with them gave the same MIMs. The aim of 23.5 dB at 14 GHz is missed at typical, and the inductance tolerance is not held (-8.98 with it). Both misses are listed in `signoff/pending`. The solve's nodal analysis lies within 0.01 of ngspice on the extracted netlist on every figure at every corner.

## Element values

From `designs/filter.toml` (`make size`, then `make resize`).

| Element | Value | MIM |
| --- | --- | --- |
| C2 | 76.54 fF | 7.09 um square |
| C3 | 39.52 fF | 5.08 um square |
| Cs | 194.03 fF | 11.32 um square |
| strip-line | Table I with Lc = 172 um, Lb = 166 um, La = 162 um; w = 2 um, s = 2 um, d = 472 um, nr_r = 1 | |
| midpoint branch | the 30 um by 6 um line, the strap into Cs and Cs's return, 67.78 pH at 20 GHz; w = 2 um, s = 2 um, d = 68 um, nr_r = 1 | |

## Results

The filter's figures on its extracted netlist, at every corner and mismatch sample, are in `doc/filter.md` (from `make standin`). The sizing's own runs in `designs/filter.toml` give the same figures at the nine corners.

## Inductance tolerance

The solve holds every corner at both ends of the inductance's tolerance, 0.76 and 1.01 times every inductance of the strip and the midpoint line. `doc/ground.md` gives the basis. The drawn "across" shield carries no image current, and on a bar at 28 GHz its charging current raises the inductance by at most 0.9%, which sets the high end. The low end comes from the measured figures. On the drawn ground the paper's four measured dips (the Table I notch, Lc = 172 um and Lc = 272 um, and the Table II zero) lie 10 to 15% above the model's. The one scale of the inductance that best moves the model's dips onto them, fitted in log frequency with f going as L to the -1/2, is 0.761 (`budrf.sizing.fitted_scale`, checked against `doc/readings.md` in `tests/test_sizing.py`). A plane that carries the image current closes most of the gap but not all of it, so the gap is not traced, and the tolerance reaches down to that scale.

`make sensitivity` (`budrf.studies`) runs the committed design with every inductance scaled, by the solve's nodal analysis at the nine sign-off corners, and writes `doc/sensitivity.md`.

| Inductance | Holds missed at the sign-off corners | Least return loss | Peak |
| --- | --- | --- | --- |
| x0.76 | 31 | 1.02 dB | 31.38 to 34.49 GHz |
| x0.95 | 8, at the cap_bcs corners | 6.22 dB | 27.55 to 30.33 GHz |
| x1 | none | 10.26 dB | 26.74 to 29.44 GHz |
| x1.01 | 1, the return loss at cap_bcs_metal_low | 9.99 dB | 26.58 to 29.27 GHz |
| x1.05 | 5 | 9.27 dB | 25.98 to 28.61 GHz |

The tolerance is therefore not held at either end. The solve ends at a worst margin of -8.98 with it, because no C2, C3 and Cs serves 0.76 and 1 times together, and any C2, C3 and Cs leave at most 0.27 dB or GHz on the holds at the sign-off corners. If the silicon's inductance is as far below the model as the paper's measured figures suggest, the peak lands at 31.4 to 34.5 GHz, outside the band. The misses are listed in `signoff/pending` (`budrf:study:inductance_sensitivity`). The nine crossings of cap corner and metal corner hold every row, and the temperature crossings are in `doc/filter.md`.

## The input C2 doubled

The design review's fault doubles the input C2 in the design file after the solve. signoff's fault runs can't judge it on this design, because signoff runs no bench on the filter's own extraction, so `make standin-faults` writes the extracted netlist again with the patched design's MIMs and runs the `sparam` bench on it through `signoff sim`.

| Run | Peak over the corners | Return loss, least |
| --- | --- | --- |
| stand-in on the extracted netlist, as solved | 26.73 to 29.43 GHz | 10.260 dB (cap_bcs_metal_low) |
| the same, input C2 doubled | 28.10 to 31.02 GHz | 6.983 dB (cap_bcs_metal_low), 4 of 9 corners under 10 dB |

The peak leaves 26 to 31 GHz only at cap_bcs_metal_low, by 0.02 GHz, so the `input_c2_doubled_peak` entry catches the fault there by a hair. Both entries stay listed in `signoff/pending` because signoff can't run them. The return loss falls below 10 dB, and the stand-in fails the job if it does not. The 14 GHz and 56 GHz rejections also miss with the fault. On the design before the layout, the scikit-rf cascade of the fitted lumped circuit (the paper's halves with an even-mode term at M, fitted to the strip's three-port from 15 to 45 GHz with a largest error of 6%) missed the solved filter by 1.26 GHz and 1.8 dB and predicted the fault's return loss to rise, the wrong sense. The strip's halves interleave and couple, which the paper's circuit leaves out.

## The paper's worked example

`make paper` recomputes the example of Section III.A (C1 = 40 fF, C2 = 120 fF, C3 = 200 fF, L1 = L2 = 125 pH).

| Figure | Computed | The paper |
| --- | --- | --- |
| f0 by (2) | 50.33 GHz | the zero of the filter lies at f0 |
| f1 by (5), f1' by (6) | 23.56 GHz, 76.01 GHz | f1 lies below f0 and forms the passband |
| Qex by (9), by (11) as printed | 3.12, 14.62 | |
| zeros of the first filter (cascade) | 50.30 GHz | at f0 |
| zeros of the second filter, Cs = 0.79 pF, Ls = 100 pH assumed | 17.90, 50.30 and 63.00 GHz | the upper zero stays at f0 |
| feed at 28 GHz | no solution: (4) leaves 211.1 fF, (14) needs 227.4 fF | |

## Commands

| Command | What it does |
| --- | --- |
| `make size` | draws and extracts the candidate strips, solves, runs the schematic at every corner, writes `designs/filter.toml` and `tests/faults/input_c2_doubled.patch`, then runs `make resize` (about 9 minutes on 3 workers, not run in CI) |
| `make resize` | draws and extracts the filter from the design file, solves C2, C3 and Cs again on the extraction, runs the extracted netlist at every corner, and writes the design file and the fault's patch (about 5 minutes, not run in CI) |
| `make sensitivity` | writes `doc/sensitivity.md` (a few minutes, not run in CI) |
| `make paper` | prints the worked example |
| `make netlists` | writes `build/netlists/filter.spice` with the Hdl21 generator; `make views` copies it to `netlists/` |
| `make filter-netlist` | writes `netlists/filter.spice` with the plain writer, which signoff's fault runs use |

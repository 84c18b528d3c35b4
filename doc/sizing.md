# Filter sizing

The two-zero filter is the second filter of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems* (Section IV, Fig. 12). `budrf.sizing` sizes it in two steps. The paper's equations give a starting point, and a solve on the whole loaded circuit, with the drawn strip's own three-port in place of the paper's half circuits, gives the element values. `make size` runs both and writes `designs/filter.toml`, which the schematic writers read. You never edit the design file by hand.

## Circuit

| Node or element | Connects | Drawn as |
| --- | --- | --- |
| C2 | IN to A, and B to OUT | kit `cap_cmim`, top plate at A and B |
| C3 | A to GND, and B to GND | kit `cap_cmim`, top plate at A and B |
| strip-line | A through its midpoint M to B | `inductor3` (la = A, lc = M, lb = B, sub = GND), the half-turn reading on TopMetal2 |
| midpoint line | M to S | `inductor2`, 30 um by 6 um of TopMetal2 |
| Cs | S to GND | kit `cap_cmim` |

| Port | Meaning |
| --- | --- |
| IN | input, 50 ohm |
| OUT | output, 50 ohm |
| GND | ground and substrate |

The strip's model values sit on the `inductor3` instance. They come from the `folded_line` test cell drawn with the filter's dimensions and extracted as `make extract` does, so the test cell's leads (TopMetal1 leads with their TopVia2 arrays at LA and LB, a 10 um TopMetal2 lead at LC) are part of the model until the filter's layout brings its own.

## The strip

The filter's strip takes Table III's widths and gaps, with La and Lb at Table III's steps below Lc (Lc - 14 um and Lc - 8 um). Lc is the coarse tuning of Section II.C. `make size` draws and extracts the strip at each Lc of Section II.C's sweep, runs the whole sizing on each, and keeps the longest strip whose loaded solve holds every row.

| Lc | Notch of the bare strip, MID open | Worst margin after the loaded solve | Where |
| --- | --- | --- | --- |
| 272 um (Table III as printed) | 41.05 GHz | -8.32 dB | return loss at cap_wcs_res_bcs |
| 222 um | 49.35 GHz | -5.80 dB | return loss at cap_bcs_res_bcs |
| 172 um | 61.90 GHz | +0.17 dB | rejection at 14 GHz at typical (aim), peak at cap_wcs_res_bcs with 5% more inductance |

Table III as printed resonates at 41.05 GHz in the chosen reading, below the 56 GHz row, and no feed can make up for it. The 172 um strip is taken. Its notch of 61.90 GHz moves to 57.9 GHz in the loaded filter, and the filter's lower zero lies at 18.7 GHz (the local minima of |S21| in the solve's nodal analysis at typical). Equation (17) with the solved Cs and the midpoint line alone would put the lower zero at 74.4 GHz, so the lower zero comes from the interleaved halves together with the midpoint branch, not from Ls and Cs alone.

## Equations

The paper's half circuit (equation (1): L2 beside L1 in series with C1) is fitted to the drawn strip with M grounded and A and B driven in antiphase, from 5 GHz to 0.9 times the notch. The fit gives L1 = 119.1 pH, L2 = 155.3 pH and C1 = 28.6 fF, with a largest error of 20% of |Y|. Equation (2) then puts the zero at 56.84 GHz against the drawn strip's 61.90 GHz. The sizing takes f0 from the drawn strip, as the design review asks, and prints (2) beside it.

| Step | Equation | Value |
| --- | --- | --- |
| upper zero | drawn strip's notch; (2) on the fitted half circuit | 61.90 GHz; 56.84 GHz |
| feed bound at 28.5 GHz, drawn L1, L2, C1 | (4) against (14) | 168.7 fF left for C2 + C3, at least 223.4 fF needed |
| joint solve at 28.5 GHz, FBW = 5/28.5, g0 = 1, g1 = 2 | (4), (13), (14), (15) with L1 + L2 from (2) | L1 = 140.7 pH, L2 = 90.6 pH, C2 = 47.3 fF, C3 = 264.0 fF |
| susceptance slope and external Q | (10), (9); (12) | b = 34.61 mS, Qex = 3.46; 8.06 |
| lower zero at 20 GHz with Ls = 14.2 pH | (17) | Cs = 4459 fF |

The feed bound fails on the drawn strip, so no C2 and C3 that meet (13) and (14) exist for it. The joint solve finds a solution only by moving inductance from L2 to L1, which the drawn strip can't do. Its values are therefore the starting point of the loaded solve and nothing more. Equation (11) is printed by `make paper` and never used, because its last term is in F ohm. Equation (9) is checked against a numerical derivative of the loaded admittance in `tests/test_sizing.py`.

## Loaded solve

The loaded solve works on the whole filter: the drawn strip's three-port admittance from its model in ngspice (at typical metal and at the high metal corner), the midpoint line's impedance, and each MIM as the kit's `cap_cmim` (1.5 fF/um2 scaled by the corner, 40 aF/um of edge, 55 mohm). It chooses C2, C3 and Cs to give the largest worst margin over these bounds.

| Figure | Held at every corner | Aimed at typical |
| --- | --- | --- |
| peak | 26 to 31 GHz | 27 to 30 GHz |
| insertion loss | at most 3.5 dB | at most 3.2 dB |
| return loss, 27 to 30 GHz | at least 10 dB | |
| rejection at 14 GHz | at least 20 dB | at least 23.5 dB |
| rejection at 56 GHz | at least 20 dB | |

The corners are the five locked ones and two of the project's own, cap_wcs and cap_bcs at the high end of the TopMetal2 sheet resistance (`metal_scale` = 1.3182). The solve also holds every row at each of these corners with all inductance of the strip and the midpoint line 5% low and 5% high, because a first design solved without them missed the return loss (8.05 dB) and the 56 GHz rejection (19.56 dB) at 5% less inductance. The MIMs are then snapped to square sides on the kit's 5 nm grid, and the schematic is run through the `sparam` bench in plain ngspice at every corner. Where a figure misses, the next pass moves the solve's figures by what ngspice read past them and solves again, at most 8 passes. The first pass held every bound, with a worst margin of 0.19 dB at the seven corners (the aim of 23.5 dB at 14 GHz) and 0.17 over the inductance corners as well. The solve's nodal analysis lies within 1e-5 of ngspice on every figure at every corner.

## Element values

From `designs/filter.toml` (`make size`).

| Element | Value | MIM |
| --- | --- | --- |
| C2 | 81.43 fF | 7.315 um square |
| C3 | 36.35 fF | 4.87 um square |
| Cs | 322.08 fF | 14.6 um square |
| strip-line | Lc = 172 um, Lb = 164 um, La = 158 um, Table III widths and gaps; w = 2 um, s = 2 um, d = 472 um, nr_r = 1 | |
| midpoint line | 30 um by 6 um, Ls = 14.2 pH at 20 GHz | |

## Results

From `signoff run signoff/filter.toml` on the schematic (SIGNOFF OPEN, because the layout is not built).

| Row | Limit | Typical | Worst corner |
| --- | --- | --- | --- |
| peak_frequency | 26 to 31 GHz | 27.73 GHz | 26.95 GHz (cap_wcs_res_wcs), 28.69 GHz (cap_bcs_metal_high) |
| insertion_loss | at most 3.5 dB | 2.076 dB | 2.472 dB (cap_bcs_metal_high) |
| return_loss | at least 10 dB | 13.023 dB | 12.884 dB (cap_bcs_metal_high) |
| rejection_14ghz | at least 20 dB | 23.688 dB | 23.631 dB (cap_wcs_metal_high) |
| rejection_56ghz | at least 20 dB | 22.197 dB | 21.677 dB (cap_bcs_metal_high) |
| rejection_42ghz (stretch) | at least 20 dB | 7.236 dB | 6.802 dB (cap_bcs_res_bcs), missed |
| mismatch, 40 cap_cmim samples at typical | as above | peak 27.72 to 27.75 GHz, insertion loss 2.073 to 2.078 dB, return loss 12.962 to 13.099 dB, rejection 23.654 to 23.723 dB at 14 GHz and 22.173 to 22.211 dB at 56 GHz | all met |

The same figures come out of the sizing's own ngspice runs (`designs/filter.toml`), to the digits printed.

## Inductance tolerance

`make sensitivity` runs the committed design with every inductance of the strip and the midpoint line scaled, by the solve's nodal analysis at every corner, and writes `doc/sensitivity.md`. At 5% less and 5% more inductance every row holds (the typical aims of 23.5 dB at 14 GHz and a peak of at least 27 GHz are missed by 0.08 dB and 0.06 GHz). At 0.78 times, the scale that would put the Table I resonator's notch at the measured 46.5 GHz, the peak moves to 31.26 to 33.18 GHz and the filter misses its peak, return loss and 56 GHz rows at every corner. That case stays open in `signoff/pending` with the model's notch miss. The same page crosses the cap corners with both ends of the TopMetal2 sheet resistance, the low end included, and every row holds there. No temperature was crossed, because the strip models carry no temperature coefficient.

## The input C2 doubled

The design review's fault doubles the input C2 in the design file after the solve. Its effect at typical:

| Prediction | Peak | Return loss |
| --- | --- | --- |
| nodal analysis with the strip's three-port, as solved | 27.73 GHz | 13.02 dB |
| the same, input C2 doubled | 29.28 GHz | 9.83 dB |
| scikit-rf cascade of the fitted lumped circuit, as solved | 26.45 GHz | 10.99 dB |
| the same, input C2 doubled | 28.41 GHz | 12.73 dB |
| signoff's fault run on the schematic, input C2 doubled | 29.28 GHz (28.20 to 30.32 GHz over the corners) | 9.83 dB (8.44 dB at cap_bcs_res_bcs) |

The peak stays inside 26 to 31 GHz, so the `input_c2_doubled_peak` entry can't catch the fault, and it is listed in `signoff/pending` as a predicted miss. The return loss falls below 10 dB, and `input_c2_doubled_return_loss` catches it. The cascade's lumped circuit (the paper's halves with an even-mode term at M, fitted to the strip's three-port from 15 to 45 GHz with a largest error of 6%) misses the solved filter by 1.28 GHz and 2.0 dB, and predicts the return loss to rise, so its prediction of the fault has the wrong sense. The strip's halves interleave and couple, which the paper's circuit leaves out.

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
| `make size` | draws and extracts the candidate strips, solves, runs the schematic at every corner, writes `designs/filter.toml` and `tests/faults/input_c2_doubled.patch` (a few minutes, not run in CI) |
| `make paper` | prints the worked example |
| `make netlists` | writes `build/netlists/filter.spice` with the Hdl21 generator; `make views` copies it to `netlists/` |
| `make filter-netlist` | writes `netlists/filter.spice` with the plain writer, which signoff's fault runs use |

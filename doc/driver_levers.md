# Driver levers

This page is written by `make driver-levers` (`python -m budrf.driver_levers`); do not edit it. It compares the driver's candidate circuits by the least margin that each keeps on the schematic at every corner of signoff/driver.toml, with the parasitic allowance added and a mismatch reserve taken off. The re-sized driver takes the chosen circuit.

## Comparison

| Candidate | Circuit | Least margin after the reserve | Share of the bound | Row | Corner | Current over the corners (mA) | Gain at typical (dB) | Gain at typical with the allowance (dB) | Least gain with the allowance (dB) | Least VCE (V) | Least headroom (V) | Samples whose bench failed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| baseline | the landed circuit: one stage, the mirror's reference drawn from VCC | -2.676 | -0.765 | gain_floor | slow_hbt_fast_rc_hot_low | 11.88 to 22.62 | 6.73 | 4.64 | 1.61 | 0.686 (Q1 at fast_cold) | 0.006 (QT at slow_hbt_fast_rc_hot_low) | none |
| regulated | one stage, the reference drawn from a two-diode shunt node fed from VCC | -2.529 | -0.722 | gain_floor | slow_hbt_fast_rc_hot_low | 15.41 to 27.28 | 6.68 | 4.63 | 1.73 | 0.634 (Q1 at slow_cold_low) | 0.010 (Q1 at slow_cold_low) | none |
| matched | one stage, the mirror as repeated Nx = 1 stripes with a larger degeneration | -2.359 | -0.674 | gain_floor | slow_hbt_fast_rc_hot_low | 12.56 to 24.26 | 6.71 | 4.64 | 1.53 | 0.649 (Q1 at fast_cold) | 0.002 (QT at slow_hbt_fast_rc_hot_low) | none |
| second_stage | a second differential stage, DC-coupled, both tails on one mirror | -1.359 | -0.136 | phase_balance | fast_hot_high | 14.25 to 27.75 | 15.62 | 11.24 | 5.05 | 0.595 (Q3 at fast_hot_high) | 0.046 (QT2 at slow_cold_low) | none |
| second_stage_matched | the second stage with the matched mirror | 0.029 | 0.029 | stability | fast_cold | 13.69 to 25.63 | 15.03 | 10.69 | 4.38 | 0.619 (Q3 at fast_hot_high) | 0.007 (QT at slow_cold_low) | none |
| second_stage_degenerated | the second stage with rppd in its emitters | -5.138 | -0.171 | supply_current | fast_hot_high | 16.30 to 31.99 | 14.09 | 9.96 | 4.31 | 0.569 (Q3 at fast_hot_high) | 0.001 (QT2 at slow_cold_low) | none |
| second_stage_ac | the second stage coupled through MIMs, its bases fed from the bias node | 0.011 | 0.011 | stability | fast_cold | 13.44 to 25.55 | 15.78 | 11.16 | 4.89 | 0.720 (QD1 at slow_hot) | 0.000 (QT at slow_hbt_fast_rc_hot_low) | none |
| second_stage_ac_matched | the MIM-coupled second stage with the matched mirror | 0.057 | 0.057 | stability | fast_cold | 13.59 to 25.41 | 15.29 | 10.68 | 4.50 | 0.721 (QD2 at slow_hot) | 0.004 (QT at slow_hbt_fast_rc_hot_low) | none |

The margin is in the row's own unit (dB, degrees, mA, or mu less its bound), and its share of the bound ranks rows of different units together (3.5 dB of gain, 10 dB of return loss, a mu of 1, 1 dB of balance, 10 degrees of phase, 30 mA). The current and the gain at typical are on the candidate's schematic, and the least gain is over the corners with the allowance. The least VCE is at the operating point on the schematic, over every transistor but the dummies and every corner. The headroom is the least margin of a collector-base voltage over the first sizing's targets, -0.3 V on a pair's transistors and -0.15 V on a tail's, and a candidate that misses it ranks below every candidate that holds it. A sample whose bench failed (an operating point that does not converge) would fail signoff's run, so a candidate with one ranks below every candidate without, and its sigma comes from the samples that ran.

## Chosen circuit

The study keeps `second_stage_ac_matched` (the MIM-coupled second stage with the matched mirror), because its least margin after the reserve, 0.057 in stability at fast_cold (0.057 of the bound), is the greatest of the candidates, and it keeps every row with its reserve. The next is `second_stage_matched` with 0.029 in stability at fast_cold (0.029 of the bound).

| Value | Chosen |
| --- | --- |
| stripes a side, first stage | 5 |
| first load (ohm) | 158.3 |
| RREF (ohm) | 503.3 |
| RD (ohm) | 1131 |
| reference stripes | 2 |
| tail stripes | 6 |
| tail Nx | 1 |
| tail degeneration (ohm) | 7.561 |
| mirror ratio | 8 |
| stripes a side, second stage | 5 |
| second load (ohm) | 94.23 |
| second stage's share of the tail current | 0.4265 |
| second stage's coupling | ac |

## Margins of the chosen circuit

Each row's margin at each corner with the allowance, after the reserve:

| Corner | gain_floor | input_return_loss | stability | amplitude_balance | phase_balance | supply_current |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 6.648 | 1.870 | 0.139 | 0.664 | 5.454 | 9.811 |
| slow_hot | 0.218 | 0.882 | 0.198 | 0.601 | 4.289 | 14.664 |
| fast_cold | 12.238 | 2.485 | 0.057 | 0.703 | 6.009 | 3.612 |
| fast_hot_high | 7.967 | 2.366 | 0.148 | 0.686 | 5.656 | 2.802 |
| slow_cold_low | 4.674 | 1.080 | 0.137 | 0.633 | 5.126 | 15.273 |
| slow_hbt_fast_rc_hot_low | 0.255 | 2.089 | 0.231 | 0.634 | 4.606 | 12.158 |
| slow_hbt_fast_rc_hot_high | 2.763 | 2.115 | 0.227 | 0.654 | 4.889 | 5.745 |

## Reserve

Each figure's sigma comes from 200 mismatch samples at each corner on the candidate's own schematic, with seeds 70001 to 70200 (signoff's 40 fixed samples take seeds from 1). The reserve is 3.5 sigma. The balance's sigma is taken from the signed amplitude and phase differences, not from their magnitudes. Each table below is the draw at the values kept.

Sigma of `baseline` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.1515 | 0.1741 | 0.0024 | 0.0232 | 0.8243 | 0.9114 |
| slow_hot | 0.2293 | 0.1529 | 0.0025 | 0.0780 | 1.1417 | 0.7427 |
| fast_cold | 0.0896 | 0.2058 | 0.0021 | 0.0157 | 0.6085 | 1.0360 |
| fast_hot_high | 0.1176 | 0.2415 | 0.0025 | 0.0341 | 0.7266 | 1.1260 |
| slow_cold_low | 0.1645 | 0.1391 | 0.0024 | 0.0314 | 0.9705 | 0.7193 |
| slow_hbt_fast_rc_hot_low | 0.2250 | 0.2198 | 0.0019 | 0.0853 | 1.0639 | 0.8851 |
| slow_hbt_fast_rc_hot_high | 0.1721 | 0.2273 | 0.0019 | 0.1419 | 1.0057 | 1.1228 |

Sigma of `regulated` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.1425 | 0.1786 | 0.0026 | 0.0231 | 0.8591 | 1.0789 |
| slow_hot | 0.2206 | 0.1667 | 0.0029 | 0.0782 | 1.2680 | 0.8968 |
| fast_cold | 0.0912 | 0.1995 | 0.0021 | 0.0184 | 0.6227 | 1.1700 |
| fast_hot_high | 0.1593 | 0.2127 | 0.0022 | 0.0220 | 0.7286 | 1.1955 |
| slow_cold_low | 0.1329 | 0.1535 | 0.0028 | 0.0308 | 1.0140 | 0.9439 |
| slow_hbt_fast_rc_hot_low | 0.2160 | 0.2249 | 0.0020 | 0.0977 | 1.1852 | 1.0722 |
| slow_hbt_fast_rc_hot_high | 0.1902 | 0.2119 | 0.0018 | 0.0810 | 1.1081 | 1.2611 |

Sigma of `matched` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.0703 | 0.1509 | 0.0016 | 0.0158 | 0.5601 | 0.4086 |
| slow_hot | 0.1087 | 0.1257 | 0.0016 | 0.0322 | 0.7433 | 0.3424 |
| fast_cold | 0.0442 | 0.1867 | 0.0016 | 0.0132 | 0.4522 | 0.4556 |
| fast_hot_high | 0.0502 | 0.2002 | 0.0015 | 0.0183 | 0.5645 | 0.5100 |
| slow_cold_low | 0.0773 | 0.1208 | 0.0018 | 0.0188 | 0.6227 | 0.3207 |
| slow_hbt_fast_rc_hot_low | 0.1105 | 0.1698 | 0.0011 | 0.0314 | 0.6894 | 0.4074 |
| slow_hbt_fast_rc_hot_high | 0.0833 | 0.1739 | 0.0012 | 0.0551 | 0.6635 | 0.5164 |

Sigma of `second_stage` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.2809 | 0.1286 | 0.0014 | 0.0127 | 0.4008 | 0.7161 |
| slow_hot | 0.3389 | 0.1067 | 0.0018 | 0.0146 | 0.6629 | 0.5920 |
| fast_cold | 0.3108 | 0.2531 | 0.0012 | 0.0127 | 0.3296 | 0.8048 |
| fast_hot_high | 0.5789 | 0.4247 | 0.0065 | 0.0858 | 2.2535 | 0.8813 |
| slow_cold_low | 0.2797 | 0.1130 | 0.0015 | 0.0151 | 0.5532 | 0.5658 |
| slow_hbt_fast_rc_hot_low | 0.3272 | 0.1778 | 0.0012 | 0.0154 | 0.6628 | 0.6977 |
| slow_hbt_fast_rc_hot_high | 0.2572 | 0.2422 | 0.0018 | 0.0390 | 1.3631 | 0.8721 |

Sigma of `second_stage_matched` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.1605 | 0.1180 | 0.0012 | 0.0167 | 0.4067 | 0.2828 |
| slow_hot | 0.2025 | 0.1204 | 0.0016 | 0.0159 | 0.5549 | 0.2536 |
| fast_cold | 0.1841 | 0.1781 | 0.0010 | 0.0153 | 0.3063 | 0.2960 |
| fast_hot_high | 0.2589 | 0.2460 | 0.0016 | 0.0252 | 1.1896 | 0.3455 |
| slow_cold_low | 0.1482 | 0.1195 | 0.0016 | 0.0209 | 0.5717 | 0.2287 |
| slow_hbt_fast_rc_hot_low | 0.2012 | 0.1537 | 0.0008 | 0.0146 | 0.5366 | 0.3088 |
| slow_hbt_fast_rc_hot_high | 0.1885 | 0.1740 | 0.0010 | 0.0346 | 1.1787 | 0.3839 |

Sigma of `second_stage_degenerated` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.2253 | 0.1167 | 0.0010 | 0.0147 | 0.4650 | 0.7546 |
| slow_hot | 0.3109 | 0.0989 | 0.0015 | 0.0179 | 0.6362 | 0.6291 |
| fast_cold | 0.1605 | 0.2219 | 0.0007 | 0.0148 | 0.3612 | 0.8275 |
| fast_hot_high | 0.2654 | 0.3378 | 0.0020 | 0.0332 | 1.4909 | 0.9115 |
| slow_cold_low | 0.2375 | 0.0958 | 0.0013 | 0.0156 | 0.6279 | 0.6017 |
| slow_hbt_fast_rc_hot_low | 0.3035 | 0.1658 | 0.0008 | 0.0189 | 0.5843 | 0.7378 |
| slow_hbt_fast_rc_hot_high | 0.2460 | 0.2222 | 0.0011 | 0.0321 | 1.0661 | 0.9167 |

Sigma of `second_stage_ac` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.2462 | 0.1032 | 0.0019 | 0.0152 | 0.3668 | 0.6537 |
| slow_hot | 0.3460 | 0.1167 | 0.0019 | 0.0153 | 0.4710 | 0.5350 |
| fast_cold | 0.1666 | 0.1582 | 0.0018 | 0.0152 | 0.3041 | 0.7441 |
| fast_hot_high | 0.2423 | 0.1466 | 0.0016 | 0.0148 | 0.3358 | 0.8094 |
| slow_cold_low | 0.2536 | 0.1230 | 0.0021 | 0.0158 | 0.4034 | 0.5160 |
| slow_hbt_fast_rc_hot_low | 0.3337 | 0.1416 | 0.0014 | 0.0157 | 0.4388 | 0.6294 |
| slow_hbt_fast_rc_hot_high | 0.2574 | 0.1553 | 0.0015 | 0.0170 | 0.4168 | 0.7734 |

Sigma of `second_stage_ac_matched` at its chosen values:

| Corner | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.1526 | 0.1075 | 0.0014 | 0.0197 | 0.3323 | 0.4116 |
| slow_hot | 0.2247 | 0.1159 | 0.0014 | 0.0191 | 0.4352 | 0.3571 |
| fast_cold | 0.1032 | 0.1734 | 0.0013 | 0.0203 | 0.2720 | 0.4454 |
| fast_hot_high | 0.1543 | 0.1572 | 0.0010 | 0.0205 | 0.2971 | 0.5163 |
| slow_cold_low | 0.1559 | 0.1184 | 0.0018 | 0.0191 | 0.3699 | 0.3256 |
| slow_hbt_fast_rc_hot_low | 0.2209 | 0.1504 | 0.0009 | 0.0204 | 0.3993 | 0.4243 |
| slow_hbt_fast_rc_hot_high | 0.1716 | 0.1524 | 0.0010 | 0.0204 | 0.3794 | 0.5346 |

## Allowance

A study copy of each candidate's schematic adds the plan's allowance as ideal elements. The block's own schematic holds none of them.

| Parasitic | Allowance |
| --- | --- |
| capacitance to GND on each collector and output node | 30 fF |
| capacitance to GND on each emitter node | 20 fF |
| capacitance to GND on each base | 15 fF |
| difference between the two sides | 5 fF on every node of one side |
| series resistance in each side's emitter strap | 0.5 ohm |
| series resistance in each tail's lead | 0.5 ohm |
| series resistance in each base lead | 2 ohm |
| inductance in the AC-ground's return, each emitter node and each base lead | 0 and 100 pH |

Each corner runs four copies: the difference on either side, each with no inductance and with the inductance at the aim, because the base leads' inductance peaks the gain. Each figure takes the worst of the four. A DC-coupled second stage's bases are the first stage's collectors, so those nodes carry both allowances. The inductance is the first sizing's aim, not its bound of 140.6 pH, which was found without the reserve and the rest of the allowance. The re-sized driver states its own bound.

## Search

Each candidate starts from values set by hand and steps one value at a time: resistances by the factors 0.85, 0.93, 1.07, 1.18, counts by one stripe, and the second stage's share by 0.9 and 1.1. A step is kept where it raises the least share after the reserve, or keeps it and raises the next. A search stops after three passes or a pass with no step kept. A step whose bench fails (an operating point that does not converge) is refused.

The reserve holds still during a search, but the sigma moves with the values, so the search runs up to 3 times. Before each search and after the last, the samples are drawn again at the values reached, and those values are judged on that draw, so up to 4 sets of values are judged. The study keeps the set that ranks highest on its own draw. The searches stop early where a search keeps its starting values.

| Candidate | Sets judged on a draw | Set kept | Sets of values tried | Steps refused |
| --- | --- | --- | --- | --- |
| baseline | 4 | 4 | 104 | 2 |
| regulated | 3 | 3 | 117 | 2 |
| matched | 2 | 2 | 74 | 0 |
| second_stage | 4 | 4 | 188 | 0 |
| second_stage_matched | 3 | 3 | 140 | 0 |
| second_stage_degenerated | 4 | 4 | 229 | 1 |
| second_stage_ac | 4 | 4 | 192 | 0 |
| second_stage_ac_matched | 4 | 4 | 214 | 1 |

The study made 84212 bench runs in all.

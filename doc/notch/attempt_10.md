# Notch attempt 10: the half-turn reading, and the sections of its arms

The reading is the half-turn one, chosen by the rule of the geometry page of the user guide: the text rules a reading out, and among the rest the measured figures of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems* decide. The model is that of attempts 5 to 9, unchanged in its physics, on the new drawing.

| Item | Value |
| --- | --- |
| Reading | two halves of the same shape, one turned half a turn about the midpoint, interleaved; La the inner pair's height, Lb a middle arm's length, Lc an outer arm's length (Table I) |
| Coupling between pieces | 78.06 fF from the cross-section solve, against 51.22 fF from Magic's sidewall rule |
| Capacitance to ground | 80.37 fF from Magic, half at each end of every piece |
| Leads | P1 and P2 on TopMetal1 with 12 TopVia2 cuts under each pad, 4 um of TopMetal2 from the centre bar to LC and 10 um to the MID pin |
| Inductance | the loop from the LA pin to the LB pin is 519.5 pH at 1 GHz (530.4 pH partial sum) and 469.2 pH at 28 GHz (472.4 pH filament solve) |
| Notch | 41.25 GHz at typical, worst_hot and best_cold; 41.75 GHz at metal_low and 40.95 GHz at metal_high |
| Depth | 4.31 dB at typical; 3.69 dB at metal_low and 4.84 dB at metal_high |
| Window | 44.175 to 48.825 GHz, at least 20 dB deep |

The notch and depth come from `make standin` (`signoff sim signoff/primitives.toml resonator --schematic`) on the model of the commit that records this attempt. The loop inductances come from `tests/test_strip_model.py`, and the coupling and ground from `make extract`.

The notch is 11.3% below 46.5 GHz, 6.6% below the window's lower edge. The dip deepens as the metal's resistance rises, so the loss of the strip shapes it.

## The cause traced: the sections of the arms

The model lumps each arm into two sections, each with its R, L and skin ladder, half its coupling at each end and half its ground capacitance at each end. A line lumped too coarsely resonates low. This attempt re-extracts the same cell with four and eight sections an arm.

| Sections an arm | Notch | Depth |
| --- | --- | --- |
| 2 (the committed model) | 41.25 GHz | 4.31 dB |
| 4 | 41.25 GHz | 4.34 dB |
| 8 | 41.30 GHz | 4.37 dB |

The figures came from `doc/notch/trace.py` (its sections runs), at typical in plain ngspice, sweeping from 1 to 150 GHz with MID open. The notch moves by 0.05 GHz from two to eight sections, so the lumping does not cause the miss, and the committed model keeps two sections.

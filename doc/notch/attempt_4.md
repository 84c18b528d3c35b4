# Notch attempt 4: the corrected strip model

The reading is that of attempts 2 and 3, now fixed from the text of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems* before this model was run (the geometry page of the user guide gives it, with the facts that speak against it). The model carries three corrections that a second review of attempt 2 found.

| Item | Value |
| --- | --- |
| Reading | one folded strip through three nested U runs (Table I) |
| Coupling between pieces | 102.3 fF from the cross-section solve of `budrf.capacitance` (90.1 and 87.8 aF/um at the 2 um gaps of the arms), against 66.7 fF from Magic's sidewall rule |
| Capacitance to ground | 102.7 fF from Magic, half at each end of every piece, inside the `inductor3` instance |
| Inductance | each ladder's fitted series inductance in place of the piece's self inductance, and the couplings of those values. The loop from LA to LB is 508.4 pH at 1 GHz (516.0 pH partial sum) and 462.0 pH at 28 GHz (461.3 pH filament solve) |
| Notch | 53.20 GHz at typical, 52.85 GHz at metal_high, 53.70 GHz at metal_low |
| Depth | 10.78 dB at typical, 10.71 to 10.87 dB over the metal corners |
| Window | 44.175 to 48.825 GHz |

The figures came from `signoff sim signoff/primitives.toml resonator --schematic` on the model of commit 98af65c. signoff runs no bench on the extracted `folded_line`, because its pex check counts only top-level capacitors, so the schematic run stands in. The schematic's `inductor3` takes the model's defaults, which `budrf.extract` checks equal to the extracted instance, value by value. The loop inductances come from `tests/test_strip_model.py`.

## Why the row stays open

The corrected model puts the notch 14% above 46.5 GHz and only 11 dB deep, against 25 dB simulated and 28 dB measured in Section V. Each correction was made for a physical reason and checked on its own (the cross-section solve against the microstrip formulas, the loop inductance against the filament solve), and none was chosen to move the notch. The notch is therefore recorded as out of reach with this model and reading. Attempt 2 came closer (51.65 GHz), but its model counted each piece's self inductance twice and lumped half the ground capacitance at the terminals, so it is not the model of record. The remaining miss points at the reading of Fig. 2 or at a part of the physics that the model leaves out (the substrate under the shield, or the return path). That trace is open in `signoff/pending`.

## The test cell's MID lead

The `folded_line` cell brings the midpoint out to its MID pin through 262 um of TopMetal2, which the paper's two-port resonator does not have. Magic's capacitance of that lead (about 21 fF) falls on the middle bar's net, so the model places it on the two halves of the middle bar and the underpass. `doc/notch/mid_lead.sp` runs the committed model twice, as drawn and with those three pieces set to their cross-section values (0.524, 0.524 and 1.585 fF):

| Model | Notch | Depth |
| --- | --- | --- |
| as drawn, with the MID lead | 53.20 GHz | 10.78 dB |
| without the MID lead's capacitance | 59.25 GHz | 6.48 dB |

The figures came from `ngspice -b mid_lead.sp` in `doc/notch` in its form at commit 98af65c. The deck was rewritten for attempt 5, which gives its new figures, and removed after it. The lead lowers the notch by 6 GHz, so the bare strip is further from 46.5 GHz than the test cell. Both were listed in the trace of the notch in `signoff/pending` until the reading was fixed from the text.

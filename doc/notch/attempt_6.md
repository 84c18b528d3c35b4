# Notch attempt 6: the chosen reading on the corrected model

The reading is the mirrored one, fixed from the text of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems* and committed (be65998) before this run; the geometry page of the user guide gives its reasons. The model is that of attempt 5, unchanged in its physics, on the new drawing.

| Item | Value |
| --- | --- |
| Reading | one strip with two mirror-image halves, three arms a side, La, Lb and Lc the arms' lengths (Table I) |
| Coupling between pieces | 92.96 fF from the cross-section solve (90.1 and 87.8 aF/um at the arms' gaps), against 60.52 fF from Magic's sidewall rule |
| Capacitance to ground | 77.95 fF from Magic, half at each end of every piece |
| Leads | P1 and P2 on TopMetal1 with 12 TopVia2 cuts under each pad, 4 um of TopMetal2 from the inner bar to LC and 10 um to the MID pin |
| Inductance | the loop from the LA pin to the LB pin is 504.3 pH at 1 GHz (511.3 pH partial sum) and 461.1 pH at 28 GHz (460.6 pH filament solve) |
| Notch in the bench's band | none from 10 to 70 GHz at any corner; the least \|S21\| is at 70 GHz, 1.68 dB at typical, 1.43 dB at metal_low and 1.88 dB at metal_high; 1.42 dB at 46.5 GHz |
| Past the band | dips at 96.40 GHz (3.83 dB) and 130.00 GHz (12.49 dB), at typical |
| Window | 44.175 to 48.825 GHz, at least 20 dB deep |

The figures in the band came from `make standin` (`signoff sim signoff/primitives.toml resonator --schematic`) on the model of the commit that records this attempt; the bench prints no figure for a minimum at the edge of its search, so both rows read "not measured". The figures past the band came from `ngspice -b wide_sweep.sp` in `doc/notch` and from `doc/notch/trace.py` at commit 4278514, which swept the same model to 150 GHz; both now sweep the chosen half-turn reading's model. The ladders are fitted from 10 to 70 GHz, so the dips past 70 GHz are estimates. The loop inductances come from `tests/test_strip_model.py`.

## The other reading on the same model

`doc/notch/other_reading.py` (at commit 4278514; `make readings` has since taken its place) drew the nested reading, extracted it with the same code and ran the resonator bench on it: 54.70 GHz and 10.39 dB at typical. That is attempt 5's figure, so the code that draws both readings left the nested model as it was. This figure is a study; it had no part in the choice, and it does not change it.

## What the miss says

In the mirrored reading, neighbouring arms are joined at one end by a fold, so the voltage between them grows from zero at the fold, and their coupling loads the strip far less than in the nested reading, where the outer arm faces an arm half the strip away. The model therefore puts the strip's self-resonance near 130 GHz, 2.8 times 46.5 GHz. Attempts 7 to 9 trace the parts of the model that the review named.

# Notch attempt 5: leads, vias and oxide loss

The reading is that of attempt 4, unchanged. The model adds the parts of the strip-line model issue that attempt 4 lacked, each for a physical reason and none chosen to move the notch.

| Item | Value |
| --- | --- |
| Reading | one folded strip through three nested U runs (Table I), as in attempt 4 |
| Coupling between pieces | 102.2 fF from the cross-section solve of `budrf.capacitance`, against 66.72 fF from Magic's sidewall rule |
| Capacitance to ground | 102.7 fF from Magic, half at each end of every piece, inside the `inductor3` instance |
| Leads | the P1 and P2 leads on TopMetal1 with their TopVia2 arrays (12 and 4 cuts at 1.1 ohm), the underpass from the middle bar to LC, and the 262 um TopMetal2 lead to the MID pin (240.8 pH, 20.8 fF along it), each with its resistance, ladder inductance and mutual terms to the strip |
| Oxide loss | a resistor beside every capacitor, 1/(2 pi tan_delta C f) with tan_delta = 0.01 (Section II) |
| Inductance | the loop from the LA pin to the LB pin, leads included, is 520.5 pH at 1 GHz (528.1 pH partial sum) and 473.9 pH at 28 GHz (473.2 pH filament solve) |
| Notch | 54.70 GHz at typical, 54.35 to 55.15 GHz over the metal corners |
| Depth | 10.40 dB at typical, 10.10 to 10.65 dB over the metal corners |
| Window | 44.175 to 48.825 GHz |

The notch and depth come from `make standin` (which runs `signoff sim signoff/primitives.toml resonator --schematic`) on the model of commit cfa86ed. signoff runs no bench on the extracted `folded_line`, for the reason given in the README, so the schematic run stands in. The loop inductances come from `tests/test_strip_model.py`.

## What each addition did

These runs were made with the resonator bench on the schematic at typical, each changing one value of the committed model.

| Model | Notch | Depth |
| --- | --- | --- |
| attempt 5 as committed | 54.70 GHz | 10.40 dB |
| without the oxide loss | 54.65 GHz | 9.95 dB |
| tan_delta = 0.02 | 54.80 GHz | 10.86 dB |

Against attempt 4 (53.20 GHz, 10.78 dB) the notch moved up by 1.5 GHz, and the oxide loss accounts for 0.05 GHz of that. The rest comes with the leads; the share of each lead was not run. In this model the MID lead's 21 fF sits behind the lead's own inductance instead of directly on the middle bar, which is one way the leads move the notch up. The oxide loss deepens the notch by 0.45 dB.

## The test cell's MID lead

`doc/notch/mid_lead.sp` was rewritten for this attempt. It runs the committed model twice: as drawn, and with MID left open and the MID lead's ground capacitance set to 1e-21 F, so that only the strip and its underpass remain.

| Model | Notch | Depth |
| --- | --- | --- |
| as drawn, with the MID lead | 54.70 GHz | 10.39 dB |
| without the MID lead | 59.00 GHz | 7.28 dB |

The figures come from `ngspice -b mid_lead.sp` in `doc/notch` at commit cfa86ed; the deck was removed with the nested reading's model, and the reproduction of this attempt's notch by `doc/notch/other_reading.py` is in attempt 6. The bare strip is 27% above 46.5 GHz and shallower still.

## Why the row stays open

The model is 18% above 46.5 GHz and about 10 dB deep, against 25 dB simulated and 28 dB measured in Section V. Five recorded attempts leave the window out of reach with this reading, so `notch_frequency` and `notch_depth` stay open in `signoff/pending`. The trace of the miss in the reading or in the model (the mirror-symmetric reading of Section II, the ends and bends, the slotted shield) is the next issue's work and is listed as `budrf:study:notch_trace`.

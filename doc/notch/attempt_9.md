# Notch attempt 9: the ends and bends of the arms

The reading is that of attempt 6. The model couples facing pieces over the stretch where they face each other, takes Magic's figure where they meet end on, and counts each piece's inductance along its centre line through the corners. In three dimensions the field also couples past the ends of each facing stretch, and the current cuts the corners. This attempt takes both at their largest: every coupling 5% larger (one gap and one fold width past each end of a 258 um arm is 4.7%) and every series inductance 1% smaller (the corner squares that the centre line counts twice).

| Item | Value |
| --- | --- |
| Change to the model | coupling times 1.05, ladder series inductance times 0.99 |
| Notch | 127.70 GHz at typical (and a 3.86 dB dip at 96.90 GHz) |
| Depth | 12.74 dB |
| Window | 44.175 to 48.825 GHz |

The figures came from `doc/notch/trace.py` at commit 4278514 (its `ends and bends` variant), sweeping the committed model from 1 to 150 GHz.

## Why the window is out of reach

The same script scales the model further than any physical correction would:

| Model | Dips from 10 to 150 GHz |
| --- | --- |
| coupling times 4 | 73.20 GHz (19.34 dB), 78.00 GHz (28.88 dB), 102.75 GHz (22.14 dB) |
| coupling times 8 | 52.45 GHz (21.59 dB), 110.20 GHz (10.40 dB), 129.15 GHz (19.30 dB) |
| coupling times 8, series inductance times 1.2 | 48.15 GHz (23.88 dB), 99.00 GHz (10.86 dB), 117.90 GHz (20.47 dB), 142.20 GHz (29.59 dB) |

The chosen reading reaches the window only with about eight times the coupling of the cross-section solve and a fifth more inductance. The traced parts of the model move the coupling by at most 1.38 times (attempt 7) and the inductance by about 1% (this attempt), and the shield moves the notch by a few GHz (attempt 8). The loop inductance agrees with a filament solve within 0.2% at 28 GHz and the coupling with the microstrip formulas within 0.5%, so a factor of eight in either is not plausible. Attempts 6 to 9 therefore show the window out of reach for this reading on this model; the best figure is attempt 7's 113.25 GHz, an estimate past the ladders' fitted band, and in the band there is no notch at all. By the rule of the geometry page, the reading stays, and the miss stands open.

The rule of the geometry page was later rewritten (the design review, third round): the measured figures now judge the readings that the text leaves. By the new rule the half-turn reading replaced this one, and the out_of_reach list of attempts 6 to 9 was withdrawn; attempt 10 starts the record on the new reading.

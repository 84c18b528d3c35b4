# Notch attempt 8: the slotted shield

The reading is that of attempt 6. The shield enters the model through the ground capacitance that Magic extracts over its slotted Metal1 fingers (77.95 fF), and through the ground plane at the top of Metal1 in the cross-section solve. The fingers are cut across the current, so the model carries no image currents. This attempt bounds what a different reading of the shield can do to the notch by doubling every piece's ground capacitance, more than a solid plane under the strip would add, and, the other way, by removing it.

| Model | Notch | Depth |
| --- | --- | --- |
| ground capacitance as extracted (attempt 6) | 130.00 GHz | 12.49 dB |
| ground capacitance times 2 | 124.60 GHz | 11.03 dB |
| no ground capacitance | 144.95 GHz | 24.88 dB |

The figures came from `doc/notch/trace.py` at commit 4278514 (its `shield` variants) at typical, sweeping the committed model from 1 to 150 GHz. The window is 44.175 to 48.825 GHz. Doubling the ground capacitance moves the notch down by 5.4 GHz. Image currents in a shield that the slots did not cut would lower the strip's inductance and move the notch up, so they can't close the miss either.

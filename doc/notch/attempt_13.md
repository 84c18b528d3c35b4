# Notch attempt 13: the depth, on a case that involves no reading

The design review's full-wave solve of the bare Table I strip (third round) finds no dip deeper than 3 dB from 20 to 150 GHz in either the mirrored or the nested reading, while the model dips 12.49 dB at 130.00 GHz (mirrored) and 10.39 dB at 54.70 GHz (nested). This attempt traces one cause of the model's extra depth, the lumping of each arm into two sections, on a case that involves no reading of Fig. 2: two parallel TopMetal2 arms, 4 um wide, 2 um apart and 600 um long, joined at their far ends by a fold and fed at their near ends between two 50 ohm ports. The arms are long enough to put the dip inside the ladders' fitted band. The case is modelled by the project's own extraction code (ladders and mutual terms from the filament solve, coupling and ground from the cross-section solve, half of each capacitance at each end of its piece), so only the number of sections an arm changes from run to run.

| Sections an arm | Dips, with the model's losses | Dips, without the oxide loss and DC resistance |
| --- | --- | --- |
| 1 | 41.85 GHz, 20.88 dB; 54.80 GHz, 16.82 dB | 42.10 GHz, 21.43 dB; 54.90 GHz, 19.32 dB |
| 2 (as the model lumps the strip) | 51.70 GHz, 14.43 dB; 114.40 GHz, 13.46 dB | 52.40 GHz, 15.09 dB; 114.40 GHz, 18.95 dB |
| 4 | 53.15 GHz, 12.80 dB; 140.95 GHz, 34.41 dB | 54.00 GHz, 12.64 dB; 141.05 GHz, 23.47 dB |
| 8 | 53.40 GHz, 12.43 dB; 146.65 GHz, 52.47 dB | 54.30 GHz, 12.23 dB; 146.80 GHz, 21.79 dB |
| 16 | 53.45 GHz, 12.21 dB; 147.75 GHz, 54.54 dB | 54.55 GHz, 11.70 dB; 147.85 GHz, 19.83 dB |

The figures came from `doc/notch/depth_case.py`, at typical in plain ngspice, sweeping from 1 to 150 GHz. The runs without loss keep the skin sections, which carry part of the inductance.

## What it shows

On the two coupled arms, two sections an arm put the first dip 3.3% low and 2.2 dB (18%) too deep against the converged line (16 sections); eight sections are within 0.05 GHz and 0.2 dB of it. With one section the line shows a spurious dip at 41.85 GHz beside the one at 54.80 GHz, and the second dip moves from 114.40 GHz at two sections to 147.75 GHz at sixteen. Coarse lumping does deepen the first dip, and the error grows with frequency, since a section is then a larger part of a wavelength.

On the drawn Table I strips the same trace goes the other way:

| Reading | Two sections an arm | Eight sections an arm |
| --- | --- | --- |
| half turn (chosen) | 41.25 GHz, 4.31 dB | 41.30 GHz, 4.37 dB |
| mirrored | 96.40 GHz, 3.83 dB; 130.00 GHz, 12.49 dB | 99.15 GHz, 3.50 dB; 131.65 GHz, 15.59 dB |
| nested | 54.70 GHz, 10.39 dB; 94.10 GHz, 34.23 dB; 148.00 GHz, 13.68 dB | 55.25 GHz, 10.63 dB; 100.05 GHz, 35.69 dB |

These figures came from `doc/notch/trace.py` (its sections runs, with `--sections-of` for the mirrored and nested readings). On the drawn strips finer lumping makes the dips slightly deeper, so the lumping does not explain why the model's dips on the mirrored and nested strips are deeper than the full-wave solve's. The chosen reading's model is converged in its sections within 0.05 GHz and 0.06 dB.

## What stays open

- The `notch_depth` row: the chosen reading's dip is 4.31 dB at typical (3.69 to 4.84 dB over the corners), against at least 20 dB. Its depth grows with the metal's resistance, so the loss of the strip shapes it, and the model is converged in its sections.
- The cause of the model's extra depth on the drawn strips. The lumping is ruled out there; the shield as drawn, radiation and the ground's image currents (attempt 12) are not traced. The case above runs only the project's own model, and no full-wave solver is on this machine, so the model's depth against a full-wave reference on a case that involves no reading stays open as `budrf:study:depth_reference` in `signoff/pending`.

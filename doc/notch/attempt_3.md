# Notch attempt 3: one folded strip, ground capacitance along the strip

The reading is that of attempt 2. Each piece's capacitance to ground is now placed half at each of its own two ends, inside the `inductor3` model (its `cg` values), in place of the three lumped capacitors at the terminals.

| Item | Value |
| --- | --- |
| Reading | one folded strip through three nested U runs (Table I) |
| Model | `budrf.extract --ground pieces` |
| Notch | 53.90 GHz, 7.89 dB deep |
| Window | 44.175 to 48.825 GHz |

The figure comes from the resonator bench, run directly in ngspice on the netlist that `budrf.extract --ground pieces` wrote, with the library that the same run wrote. The `--ground` option has since been removed, and attempt 4 places the ground capacitance the same way. The notch moves further up and becomes shallow, against the 28 dB measured in Section V of *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems*.

## Why the row stays open

Table I fixes the drawing. The same model with La, Lb and Lc shortened together by 46 um (Lc of 222 um) gives 63.35 GHz. With Lc of 172 um the notch lies above the 70 GHz sweep, where Section II of the paper reports 72 GHz, so that end of the paper's sweep can't be compared. These two runs used the bench directly in ngspice on drawings that are not committed. No field solver is installed to check Magic's coupling capacitance (58 aF/um at the 2 um gap) or the partial-inductance model, so the remaining 11% can't be traced further here, and the row is recorded as out of reach at its best figure of 51.65 GHz.

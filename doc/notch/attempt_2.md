# Notch attempt 2: one folded strip, ground capacitance at the terminals

The strip runs as one line from LA on the outer left arm, round the outer U, folds into the middle U at the top right, round it, folds into the inner U at the top left, and ends at LB on the inner right arm. The geometry page of the user guide gives the reading of each dimension. Each piece's capacitance to ground is shared between LA, LB and LC by its position along the strip.

| Item | Value |
| --- | --- |
| Reading | one folded strip through three nested U runs (Table I) |
| Model | `budrf.extract --ground terminals`, 19 pieces, 67.64 fF between neighbouring pieces |
| Capacitance to ground | 29.82 fF at LA, 18.40 fF at LB, 54.48 fF at LC |
| Notch | 51.65 GHz, 33.97 dB deep |
| Window | 44.175 to 48.825 GHz |

The figure comes from `signoff run signoff/primitives.toml` on the extracted `folded_line` at every corner (the model has no corner dependence). The notch is 11% above 46.5 GHz. It was the committed model (then `models/inductors.lib`) until attempt 4. The `--ground` option of `budrf.extract` that chose where the ground capacitance went has since been removed, so the figure can't be remade from this checkout.

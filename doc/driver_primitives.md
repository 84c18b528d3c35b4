# Driver primitives

The LO driver is built from three primitives besides the MIM capacitor: a substrate guard ring, a matched pair of npn13G2 transistors and an rppd bias resistor. Each primitive is a Python class in `budrf.primitives` with its parameters, a `draw(layout)` method, its pins and its netlist, and each has a test cell that `signoff run signoff/primitives.toml` signs off with DRC, LVS, extraction and its benches.

## Guard ring

`GuardRing(around, width=1.0, clearance=1.0)` draws a closed p+ ring (Activ, pSD, Cont and Metal1) round the rectangle `around`, which is usually the bounding box of the cell's contents. The ring's inner edge lies `clearance` outside that rectangle, rounded out to the 5 nm grid, and contacts run all the way round, so no part of the tie is further than the 6 um of LU.d1 from a contact. The ring refuses a width under one contact with its Activ enclosure (0.30 um), a width off the grid and a clearance under the Activ space (0.21 um). Every rule value comes from the kit's rule table through `budrf.kitrules`.

The ring is the GND of every cell that has devices. `ring.pin("GND", side)` gives a Metal1 pin over one side.

## Matched npn13G2 pair

![npn_pair](figures/npn_pair.png)

`NpnPair` places four npn13G2 PCells of SG13_dev (one emitter stripe, 0.07 um by 0.9 um) in a row: a dummy, Q1, Q2 and a dummy. The right half is mirrored about x = 0, and neighbours share one bar of the substrate rings that the PCell draws, so the pitch is 5.8 um. The collectors leave upwards and the bases downwards on Metal1, turn to Metal2 before the guard ring and end in pins outside it. The emitters are joined on Metal2 and leave upwards on the axis. Each dummy has its collector, base and emitter joined on Metal1 to the guard ring.

| Port | Layer | Connects |
| --- | --- | --- |
| C1, C2 | Metal2 | collectors of Q1 and Q2 |
| B1, B2 | Metal2 | bases of Q1 and Q2 |
| E | Metal2 | both emitters |
| GND | Metal1 | guard ring, the substrate and the dummies |

The schematic holds Q1, Q2 and both dummies, each as `npn13G2 Nx=1`, and LVS matches all four. The cell is extracted with `parasitics = "c"`, because Magic writes no resistor for a cell without MOS devices and signoff gives an npn13G2's wires none.

Two benches measure the pair:

- `benches/npn_offset.sp` ties each device as a diode, forces 1 mA into it and prints `offset_mv`, VBE of Q1 less VBE of Q2.
- `benches/npn_ft.sp` pulls 1 mA from the emitters, holds B1 at 0 V through a choke with the collectors at vdd and Q2 off, and prints `ft_ghz`, the current gain of Q1 at 20 GHz times 20 GHz.

The kit's mismatch card gives each npn13G2 a 10% sigma on its emitter area. At 1 mA the single stripe runs at about 16 mA/um2, in high injection, where a 10% larger area lowers VBE by 5.11 mV, against kT/q ln(1.1) = 2.47 mV at low current. The offset's sigma is therefore sqrt(2) times 0.1 times 5.11 mV over ln(1.1), 7.58 mV. `tests/test_npn_pair.py` computes that value from a second simulation of the kit's device at two areas and checks the rows against it. The same file runs both benches on ideal transistors: an IS ratio of 1.1 in either order gives plus and minus kT/q ln(1.1), and a forward transit time of 1 ps gives 1/(2 pi TF) = 159.15 GHz, each within 1%.

## rppd bias resistor

![bias_resistor](figures/bias_resistor.png)

`BiasResistor(resistance=2000, unit=500, w=1.0)` draws equal rppd segments in series, each its own PCell instance, joined head to head on Metal1 alternately at the top and at the bottom. The number of segments is the value over the unit, rounded up, and each segment's length follows from its share:

R = N (R_sheet l / (w + 12 nm) + 2 R_head / w)

with R_sheet = 260 ohm/sq and R_head = 35 ohm um from the kit. The width is biased twice, because the kit's rppd subcircuit adds 6 nm to w and the r3_cmc card's `xw` adds 6 nm more. The test cell is 2 kohm, four segments of 1 um by 1.675 um.

| Port | Layer | Connects |
| --- | --- | --- |
| PLUS | Metal2 | first segment |
| MINUS | Metal2 | last segment |
| GND | Metal1 | guard ring and the substrate under the resistor |

`benches/resistor.sp` applies 0.1 V and prints `resistance_ohm`. `tests/test_resistor.py` reads the sheet resistance, the head resistance and both width biases from the kit's model files and compares the bench on the schematic with that hand value: 2001.35 ohm from the bench and 2001.34 ohm by hand, within the test's 0.2%. The extracted cell reads 12 ohm more, because Magic extracts the contacts and straps as wiring and the extracted devices carry `postsim=1`, which takes 4.5 ohm off each head.

## Results

From `signoff run signoff/primitives.toml` on this checkout. The offset rows run 40 fixed-seed mismatch samples at typical; the others run at every corner, on the extracted netlists.

| Row | Limit | Typical | Worst corner | Status |
| --- | --- | --- | --- | --- |
| `npn_offset` | -30.3 to 30.3 mV, every sample | -3.37 mV mean of 40 samples | -18.42 mV (sample 28) | met |
| `npn_offset_sigma` | 3.79 to 15.2 mV | 7.89 mV | | met |
| `npn_ft` | at least 200 GHz | 273.0 GHz | 196.3 GHz (worst_hot) | missed |
| `bias_resistance` | 1700 to 2300 ohm | 2013.0 ohm | 2201.3 ohm (worst_hot), 1841.6 ohm (best_cold) | met |
| `bias_resistance_typical` | 1980 to 2020 ohm | 2013.0 ohm | | met |
| `npn_pair.area_um2` | | 442.38 um2 | | |
| `bias_resistor.area_um2` | | 112.71 um2 | | |

The extracted pair's offset is 0 at every corner without mismatch (`signoff sim signoff/primitives.toml npn_offset --samples 0`), so the -3.37 mV mean of the samples is their own spread, 2.7 standard errors from zero.

The transit frequency misses at worst_hot. On the schematic, `signoff sim signoff/primitives.toml npn_ft --schematic` gives 310.7 GHz at typical, 220.3 GHz at worst_hot and 435.6 GHz at best_cold. The extracted test cell loses 12% of that, because its base lead and the ring add about 1.1 fF (Magic's 0.85 fF from B1 to GND and 0.18 fF from B1 to E) to an input capacitance of about 13 fF at 1 mA. Two emitter stripes (Nx = 2) at the same current run at half the density and reach only 175 GHz at worst_hot on the schematic, so the single stripe stays. A probe on a copy with 0.4 um base leads and a 0.6 um via zone took 0.20 fF off B1 (Magic, `signoff extract`), under 2% of the input, so the leads stay as drawn. Most of the rest is the PCell's own base strip beside the emitter. The row is open in `signoff/pending`.

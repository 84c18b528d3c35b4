# HBT LO driver

The driver takes the filter's 28 GHz tone single-ended and gives a balanced LO into a 100 ohm differential load. It is one differential stage of npn13G2 transistors. IN drives the base of Q1 through the coupling MIM CIN, and the base of Q2 is held at AC ground by CG through the damping resistor RDAMP, so the stage turns the single-ended tone into a balanced one. The collectors carry rppd loads to VCC and leave through MIMs. The loads are resistive, so the gain and the balance do not rest on the strip model's inductance.

A tail npn13G2 (QT) with an rppd in its emitter sets the current, mirrored from the reference QR, which RREF feeds from VCC. Two diodes (QD1, QD2) over the rppd RD set the bias node, and RB1 and RB2 carry it to the bases. RIN from IN to GND sets the input resistance.

```
 VCC ──────┬──────────────┬───────────────┬────────────────┐
          RL1            RL2             RREF             RBIAS
           │              │               │                │
 OUTN ─┤├─ C1             C2 ─┤├─ OUTP    BT               BIAS ──┬── RB1 ── B1
   COUTN   │              │    COUTP      │                │      └── RB2 ── B2
        Q1 (x7)        Q2 (x7)           QR (diode)       QD1 (diode)
  B1 ──┤   │              │   ├── B2      │                │
           └───── E ──────┘              RR               QD2 (diode)
                  │                       │                │
             QT (Nx=4, base BT)          GND              RD
                  │                                        │
                 RT                                       GND
                  │
                 GND

 IN ──┬──┤├── B1              B2 ── RDAMP ── G ──┤├── GND
      │   CIN                                    CG
     RIN
      │
     GND
```

Two dummy npn13G2 devices with every terminal on GND stand at the ends of the pair.

| Pin | Role |
| --- | --- |
| IN | single-ended input from the filter's OUT, 50 ohm |
| OUTP | output in phase with IN, the collector of Q2 through COUTP |
| OUTN | output in antiphase, the collector of Q1 through COUTN |
| VCC | supply, 2.5 V within 10% |
| GND | ground, substrate and the devices' bulk |

The schematic is `netlists/driver.spice`, written by the Hdl21 generator `budrf.generators.driver` (`make netlists`) with ihp-hdl21's npn13G2, rppd and cap_cmim modules. `budrf.driver_netlist` writes the same circuit as plain ngspice text from the same design reader (`make driver-netlist`), and `tests/test_driver.py` checks that both give the same devices, nodes and values. Each side of the pair is seven repeated npn13G2 instances of one emitter stripe, never one instance with a multiplier, and each rppd is its unit segments in series, as the bias resistor primitive draws it.

## Sizing

`make size-driver` runs `budrf.driver_sizing`, which writes `designs/driver.toml`. The generator and the later layout read that file and never recompute it. The sizing reads the corners and the rows of the gain bench from `signoff/driver.limits.toml`, and every figure comes from `benches/driver_gain.sp` or an operating-point run on the whole schematic in plain ngspice with the corner's models. It takes under a minute on two cores, and `tests/test_driver.py` runs it again and compares every number of the design file within 1e-4.

### The stripe

The first step sweeps one npn13G2 stripe (hbt typ, the collector 0.1 V above the base) from 0.25 to 4 mA. The transit frequency comes from the current gain at 20 GHz, and gm from the operating point. The card's emitter resistance is RE = 28.52 ohm a stripe, and its share of the degeneration is gm RE / (1 + gm RE).

| Current a stripe | fT at 27 C | gm at 27 C | RE share at 27 C | fT at 125 C | RE share at 125 C |
| --- | --- | --- | --- | --- | --- |
| 0.5 mA | 242.6 GHz | 16.0 mS | 0.313 | 195.0 GHz | 0.253 |
| 1.0 mA | 302.5 GHz | 28.5 mS | 0.449 | 248.6 GHz | 0.378 |
| 1.5 mA | 329.2 GHz | 39.3 mS | 0.528 | 273.2 GHz | 0.457 |
| 2.49 mA | 347.9 GHz | 57.7 mS | 0.622 | 289.4 GHz | 0.556 |
| 4.0 mA | 330.9 GHz | 80.5 mS | 0.697 | 262.5 GHz | 0.639 |

The transit frequency peaks at 2.49 mA at both temperatures. That current bounds the current a stripe from above only, because at that point RE takes more than half of the input swing. The chosen design runs 1.22 mA a stripe at typical (from the operating point of `tests/test_driver.py`).

### Count, current and load

For each count from four to nine stripes a side, three values are found by halving, twice in turn:

1. RREF puts the supply current at fast_hot_high, the corner of the most current, on 28 mA, 2 mA inside the `supply_current` row.
2. RD puts the tail's collector 0.15 V below its base at slow_hot, where the tail has the least headroom. A tail closer to saturation loads the common emitter node and costs balance.
3. RL puts the pair's least collector-base voltage over the five corners at -0.3 V. This is the load drop that 2.25 V leaves, and it falls at fast_cold.

The gain bench then runs at every corner, and the count with the greatest least margin over `gain_floor`, `input_return_loss` and `amplitude_balance` is chosen. The base's capacitance grows with the count and RIN can't cancel it, so the return loss caps the count, while too few stripes lose gain.

| Stripes a side | Least margin | Row and corner |
| --- | --- | --- |
| 4 | -1.564 | gain_floor at slow_hot |
| 5 | -0.590 | gain_floor at slow_hot |
| 6 | 0.026 | gain_floor at slow_hot |
| 7 | 0.213 | amplitude_balance at slow_hot |
| 8 | 0.210 | amplitude_balance at slow_hot |
| 9 | 0.195 | amplitude_balance at slow_hot |

Seven stripes a side are chosen, with RREF = 465.97 ohm, RD = 2139.9 ohm and RL = 81.38 ohm.

### Input and MIMs

RIN is chosen from 50 to 90 ohm for the greatest least margin of `gain_floor` and `input_return_loss` (the balance does not follow it). 75 ohm gives 0.976, against 0.923 at 70 ohm and 0.484 at 80 ohm.

Each MIM is square, sized from its reactance at 28 GHz against a share of 50 ohm.

| MIM | Share | Capacitance | Side |
| --- | --- | --- | --- |
| CIN, COUTP, COUTN | 10% (5.0 ohm) | 1.137 pF | 27.475 um |
| CG | 5% (2.5 ohm) | 2.274 pF | 38.88 um |

CG takes the smaller share because its reactance adds to Q2's base impedance, which sets how much signal current the tail takes from the common emitter node.

### Reference and bias

| Part | Value | Drawn as |
| --- | --- | --- |
| QT | npn13G2, Nx = 4 | one device: the card's substrate capacitance grows as (Nx/4)^0.8, below four separate stripes |
| QR, QD1, QD2 | npn13G2, Nx = 1 | diodes |
| RT | 6 ohm | 40 um by 0.655 um |
| RR | 48 ohm (RT times 8) | 6 um by 0.84 um |
| RREF | 465.97 ohm | 4 um by 6.92 um |
| RBIAS | 2500 ohm | two segments of 1 um by 4.595 um |
| RD | 2139.9 ohm | two segments of 1 um by 3.89 um |
| RB1, RB2 | 2000 ohm | 1 um by 7.51 um |
| RL1, RL2 | 81.38 ohm | 16 um by 4.74 um |
| RIN | 75 ohm | 4 um by 0.885 um |
| RDAMP | 40 ohm | 6 um by 0.655 um |

Each rppd is at least 1 um wide for each 1 mA of its largest DC current, a budget of this project's own (the kit's model card carries no current limit), and is split into segments of at most 2 kohm.

The collector-emitter voltage of every transistor at the operating point stays inside the card's vce_max of 1.6 V at every corner.

| Device | typical | slow_hot | fast_cold | fast_hot_high | slow_cold_low |
| --- | --- | --- | --- | --- | --- |
| Q1, Q2 | 0.737 V | 0.837 V | 0.645 V | 0.721 V | 0.725 V |
| QT | 0.968 V | 0.778 V | 1.102 V | 1.016 V | 0.908 V |
| QR | 0.958 V | 0.889 V | 0.994 V | 0.885 V | 1.002 V |
| QD1, QD2 | 0.807 V | 0.711 V | 0.868 V | 0.722 V | 0.859 V |

Under drive the compression bench reads the same voltages over the whole swing (Compression bench, below).

## Return and lead inductance

The AC ground of Q2's base and the common emitter node return through real metal. Above the series resonance of CG with its return, Q2 is a common-base stage with an inductive base, and mu falls. Magic extracts no inductance, so the extracted netlist can't see this. The sizing therefore states a bound: the study copies the schematic, puts the same inductance in CG's return to GND, between the pair's joined emitters and the tail, and in series with each base, and halves on that inductance from 0 to 400 pH until every row holds at every corner. The block itself holds no inductor.

| RDAMP | Every row holds up to |
| --- | --- |
| none | 3.1 pH |
| 10 ohm | 21.9 pH |
| 20 ohm | 50.0 pH |
| 30 ohm | 90.6 pH |
| 40 ohm | 140.6 pH |
| 50 ohm | none: `gain_floor` misses by 0.033 dB at slow_hot with no inductance |
| 60 ohm | none: `gain_floor` misses by 0.456 dB at slow_hot with no inductance |

The sizing takes the smallest RDAMP whose bound reaches 100 pH, about three times a 30 pH return drawn across the block, so RDAMP is 40 ohm and the bound is 140.6 pH. At 143.75 pH `phase_balance` misses at slow_hot by 0.013 degrees. The halving assumes that a row which holds at one inductance holds at every smaller one. The layout must draw every return and lead within 140.6 pH, and its stand-in adds the drawn inductances to the extracted netlist.

## Gain bench

`benches/driver_gain.sp` drives IN from a 50 ohm port and loads OUTP and OUTN with a 50 ohm port each. It runs `.sp` from 27 to 30 GHz in 100 MHz steps and from 1 to 70 GHz in 250 MHz steps, and turns the three-port into the single-ended to differential two-port (the wave of OUTP less OUTN at 100 ohm). Every figure is printed so that its bound is met by a positive number.

| Figure | Definition |
| --- | --- |
| `gain_db` | 20 log10 of (S21 - S31)/sqrt(2) at 28 GHz |
| `input_return_loss_db` | -20 log10 of the largest \|S11\| from 27 to 30 GHz |
| `mu_min` | the least mu of the two-port from 1 to 70 GHz |
| `amplitude_balance_db` | magnitude of the dB difference of \|S21\| and \|S31\| at 28 GHz |
| `phase_error_deg` | magnitude of the phase of -S21/S31 at 28 GHz |
| `supply_current_ma` | current from VCC at the operating point |

`tests/test_driver_bench.py` runs the bench on networks of ideal elements (`tests/cases/driver_gain/`) and compares each figure with a nodal analysis of the same network in NumPy: a resistive divider with unequal arms (every figure within 2e-4), unequal amplitudes and phases in both orders, and controlled sources whose mu is 0.99 and 1.01 by hand (the bench reads within 1e-4, on the right side of 1). A missing, repeated, non-numeric or non-finite figure fails the sizing's reader.

The gain at 28 GHz is compared at typical with a second simulation of the same schematic, an `.ac` run into the same loads: 6.6120 dB from both. The hand figure from the operating point, (RL || 50)^2 / (2 Ze^2) with Ze = (1/gm + RE)/7 a side and gm = 33.81 mS a stripe, gives 8.43 dB, 1.8 dB above the bench, because it leaves out the transistor's roll-off at 28 GHz and the input's mismatch. Without RE the hand figure is 14.29 dB, which is why every hand figure of the sizing carries RE.

## Compression bench

`benches/driver_compression.sp` drives IN at 28 GHz from a 50 ohm source and loads OUTP and OUTN with 50 ohm each, as the gain bench does. It steps the available input power from -25 dBm in 1 dB steps, 40 steps at most, and runs one transient a step. Each transient settles for 100 periods and then reads 10 whole periods at 64 samples a period, after `linearize`. The fundamental of OUTP less OUTN over those periods gives the differential output power into 100 ohm, and the gain of the first step is the small-signal gain. The bench stops at the first step whose gain lies 1 dB or more below it, and takes the input 1 dB point by linear interpolation in dB between that step and the one before. Each step is echoed as it runs.

| Figure | Definition |
| --- | --- |
| `gain_small_db` | transducer gain at the first step (-25 dBm) |
| `ip1db_dbm` | available input power at 1 dB of compression |
| `op1db_dbm` | output power at 1 dB of compression, `ip1db_dbm` plus `gain_small_db` less 1 dB |
| `vce_peak_v` | the largest collector-emitter voltage of Q1, Q2, QT, QR, QD1 and QD2 over the read periods of every step up to the first step past 1 dB |

The bench prints no figure when the drive does not compress by 1 dB within its 40 steps, so a row that reads it fails. `vce_peak_v` includes the step past the 1 dB point, so it reads up to 1 dB of drive beyond it.

`tests/test_driver_compression.py` holds the bench's arithmetic against a hard limiter (`tests/cases/driver_compression/limiter.spice`), whose 1 dB point follows from the describing function of a clipped sine: -10.495 dBm by hand against -10.515 dBm from the bench, and 9.031 against 9.022 dB of small-signal gain. `linearize` interpolates between the transient's own time points, which reads a sine about 0.008 dB low at 64 samples a period. Four deliberate-bug patches in `tests/faults/` move the read window by one period at either end, lengthen it by a period, or add one sample past its whole periods. The limiter's gain halves up to half a period before the stated window and from half a period after it, so each patch reads a small-signal gain 0.013 to 0.22 dB away from the right one. The test also gives each transistor in turn the greatest peak, beside another transistor with a higher base voltage but a smaller swing, and checks the peak of the step past 1 dB against its hand value within 1 mV. A limiter that never clips, and an output with a missing, repeated, non-numeric or non-finite figure, must fail.

On the driver at typical, the small-signal gain of the compression bench is 6.591 dB against 6.612 dB from the gain bench (the same test). In a run at typical outside CI, 300 periods of settling moved the output 1 dB point from 0.603 to 0.627 dBm and the largest VCE from 1.094 to 1.091 V, and 128 samples a period moved them to 0.606 dBm and 1.093 V. The bench takes about 30 s of CPU a corner.

## Results

From `signoff run signoff/driver.toml` on this checkout. The driver has no layout yet, so signoff judges the schematic (its items `ROW/schematic`) and each row stands in `signoff/pending` until the layout and its extraction exist. The run ends in SIGNOFF OPEN. `signoff/driver.toml` adds two corners to the five locked ones, slow transistors with fast rppd and MIMs at 125 C at both ends of the supply (`slow_hbt_fast_rc_hot_low` at 2.25 V, `slow_hbt_fast_rc_hot_high` at 2.75 V), because the schematic misses a row at each (Crossings, below).

| Row | Limit | typical | slow_hot | fast_cold | fast_hot_high | slow_cold_low | slow_hbt_fast_rc_hot_low | slow_hbt_fast_rc_hot_high | Least margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `gain_floor` | at least 3.5 dB | 6.612 | 3.840 | 9.088 | 7.199 | 5.650 | 3.441 | 4.346 | -0.059 dB at slow_hbt_fast_rc_hot_low |
| `input_return_loss` | at least 10 dB | 12.194 | 11.719 | 12.308 | 12.196 | 11.752 | 12.574 | 12.339 | 1.719 dB at slow_hot |
| `stability` | mu at least 1 | 1.302 | 1.380 | 1.228 | 1.235 | 1.372 | 1.243 | 1.241 | 0.228 at fast_cold |
| `amplitude_balance` | at most 1 dB | 0.275 | 0.830 | 0.126 | 0.381 | 0.347 | 0.901 | 1.261 | -0.261 dB at slow_hbt_fast_rc_hot_high |
| `phase_balance` | at most 10 degrees | 3.126 | 5.997 | 2.035 | 4.146 | 3.307 | 6.084 | 6.693 | 3.307 at slow_hbt_fast_rc_hot_high |
| `supply_current` | at most 30 mA | 20.242 | 14.896 | 27.761 | 27.930 | 14.488 | 17.355 | 23.516 | 2.070 mA at fast_hot_high |
| `collector_voltage` | at most 1.6 V | 1.094 | 1.081 | 1.187 | 1.116 | 1.021 | 1.127 | 1.381 | 0.219 V at slow_hbt_fast_rc_hot_high |
| `output_compression` (stretch) | at least 0 dBm | 0.603 | -2.315 | 1.542 | 1.514 | -1.778 | -1.642 | 1.167 | missed at three corners |
| `gain` (stretch) | at least 10 dB | 6.612 | 3.840 | 9.088 | 7.199 | 5.650 | 3.441 | 4.346 | missed at every corner |

The rows over 40 mismatch samples run at the locked corners only.

| Row | Limit | Corners | Least or greatest | Status |
| --- | --- | --- | --- | --- |
| `mismatch_amplitude_balance` | at most 1 dB | typical | 0.328 dB (sample 2) | met |
| `mismatch_phase_balance` | at most 10 degrees | typical | 5.295 (sample 32) | met |
| `mismatch_gain_floor` | at least 3.5 dB | all five | 3.470 dB at slow_hot (sample 23) | missed |
| `mismatch_input_return_loss` | at least 10 dB | all five | 11.354 dB at slow_hot (sample 24) | met |
| `mismatch_stability` | mu at least 1 | all five | 1.226 at fast_cold (sample 24) | met |
| `mismatch_supply_current` | at most 30 mA | all five | 30.405 mA at fast_hot_high (sample 10) | missed |
| `mismatch_amplitude_balance_extremes` | at most 1 dB | the four extremes | 1.130 dB at slow_hot (sample 10) | missed |
| `mismatch_phase_balance_extremes` | at most 10 degrees | the four extremes | 8.880 at slow_hot (sample 32) | met |

The worst locked corner of the gain floor and of the balance is slow_hot, where the least current flows through the slowest devices and the tail has the least headroom. The input 1 dB point lies from -6.53 to -4.66 dBm at the locked corners, so the output point follows the small-signal gain. The first sizing held every row at nominal on the locked corners only, so the mismatch rows and the two crossings miss, and every miss stands in `signoff/pending`. The pair's interdigitated form, the layout, its extraction with the return-inductance stand-in and the driver's LEF, Touchstone model and datasheet are not built yet, and stand in `signoff/pending` too.

## Crossings

`make driver-crossings` (`budrf.driver_crossings`, not run in CI) runs both benches on `netlists/driver.spice` at the five locked corners and at the 12 crossings that the ranges allow and no locked corner holds: each of four process pairings (all slow, all fast, slow transistors with fast rppd and MIMs, and the reverse) at -40 and 125 C and at 2.25 and 2.75 V. It runs plain ngspice with the corner's kit libraries, as the sizing does, and its figures at the locked corners equal signoff's above. It takes about 2.5 minutes on four cores. The table below is its output on this checkout.

| Corner | hbt | res, cap | Temp (C) | VCC (V) | Gain (dB) | Return loss (dB) | mu | Balance (dB) | Phase (deg) | Current (mA) | OP1dB (dBm) | VCE (V) | Binding rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | typ | typ | 27 | 2.5 | 6.612 | 12.194 | 1.302 | 0.275 | 3.126 | 20.242 | 0.60 | 1.094 | none |
| slow_hot | wcs | wcs | 125 | 2.25 | 3.840 | 11.719 | 1.380 | 0.830 | 5.997 | 14.896 | -2.31 | 1.081 | none |
| fast_cold | bcs | bcs | -40 | 2.75 | 9.088 | 12.308 | 1.228 | 0.126 | 2.035 | 27.761 | 1.54 | 1.187 | none |
| fast_hot_high | bcs | bcs | 125 | 2.75 | 7.199 | 12.196 | 1.235 | 0.381 | 4.146 | 27.930 | 1.51 | 1.116 | none |
| slow_cold_low | wcs | wcs | -40 | 2.25 | 5.650 | 11.752 | 1.372 | 0.347 | 3.307 | 14.488 | -1.78 | 1.021 | none |
| slow_cold_high | wcs | wcs | -40 | 2.75 | 6.386 | 11.748 | 1.368 | 0.324 | 3.188 | 20.481 | 1.49 | 1.222 | none |
| slow_hot_high | wcs | wcs | 125 | 2.75 | 4.802 | 11.720 | 1.377 | 0.847 | 6.386 | 20.293 | 0.63 | 1.316 | none |
| fast_cold_low | bcs | bcs | -40 | 2.25 | 8.275 | 12.569 | 1.232 | 0.113 | 2.142 | 19.311 | -0.04 | 1.017 | none |
| fast_hot_low | bcs | bcs | 125 | 2.25 | 6.191 | 12.530 | 1.239 | 0.327 | 3.856 | 20.075 | -0.67 | 0.961 | none |
| slow_hbt_fast_rc_cold_low | wcs | bcs | -40 | 2.25 | 5.144 | 12.700 | 1.237 | 0.322 | 3.005 | 16.881 | -1.01 | 1.025 | none |
| slow_hbt_fast_rc_cold_high | wcs | bcs | -40 | 2.75 | 5.843 | 12.573 | 1.234 | 0.321 | 2.958 | 23.879 | 2.05 | 1.222 | none |
| slow_hbt_fast_rc_hot_low | wcs | bcs | 125 | 2.25 | 3.441 | 12.574 | 1.243 | 0.901 | 6.084 | 17.355 | -1.64 | 1.127 | gain_floor |
| slow_hbt_fast_rc_hot_high | wcs | bcs | 125 | 2.75 | 4.346 | 12.339 | 1.241 | 1.261 | 6.693 | 23.516 | 1.17 | 1.381 | amplitude_balance |
| fast_hbt_slow_rc_cold_low | bcs | wcs | -40 | 2.25 | 8.674 | 11.763 | 1.366 | 0.117 | 2.423 | 16.437 | -0.82 | 1.021 | none |
| fast_hbt_slow_rc_cold_high | bcs | wcs | -40 | 2.75 | 9.518 | 11.716 | 1.360 | 0.114 | 2.247 | 23.575 | 1.48 | 1.196 | none |
| fast_hbt_slow_rc_hot_low | bcs | wcs | 125 | 2.25 | 6.485 | 11.723 | 1.376 | 0.326 | 3.820 | 17.059 | -1.39 | 0.967 | none |
| fast_hbt_slow_rc_hot_high | bcs | wcs | 125 | 2.75 | 7.533 | 11.679 | 1.369 | 0.310 | 3.713 | 23.726 | 1.12 | 1.127 | none |

Two crossings miss a binding row, both with slow transistors and fast rppd and MIMs at 125 C. At 2.25 V the gain is 3.441 dB. The bcs rppd (234 against 260 ohm/sq) lowers the 81 ohm loads, and the gain falls 0.40 dB below slow_hot's although the current is 2.46 mA higher. At 2.75 V the amplitude balance is 1.261 dB. Both are kept as corners of `signoff/driver.toml`, so signoff holds them on every run, and stand in `signoff/pending` until the driver is sized again with them. The largest collector-emitter voltage at any crossing is 1.381 V, inside the card's 1.6 V.

## Levers

The first sizing holds the binding rows at nominal on the locked corners, but its margins at slow_hot are smaller than mismatch and the layout's parasitics take. `make driver-levers` (`budrf.driver_levers`, not run in CI) compares candidate circuits for the re-sized driver and writes `doc/driver_levers.md`, which holds the comparison, the chosen values, every margin of the chosen circuit and the sigma of each figure at each corner for every candidate. It takes about 45 minutes on seven cores.

Each candidate is judged on its schematic at nominal, at every corner of `signoff/driver.toml`, with two things taken off each row's margin:

- The reserve: 3.5 sigma of the figure at that corner, from 200 mismatch samples of the candidate's own schematic, with seeds that signoff's 40 samples never use.
- The allowance: a study copy of the schematic with capacitance to GND on each node, 5 fF more on every node of one side, series resistance in the emitter straps, the tails' leads and the base leads, and inductance in the AC-ground's return, each emitter node and each base lead. Each corner runs the extra capacitance on either side, with no inductance and with 100 pH, and takes the worst figure.

A short search steps each candidate's resistors, stripe counts and current split, and ranks every step by its least margin as a share of the row's bound. A candidate that takes a pair's or a tail's collector-base voltage past the first sizing's targets ranks below every one that does not. Because the sigma moves with the values, the samples are drawn again after each search, and the study keeps the values that rank highest on their own draw.

The candidates are the landed circuit, its reference drawn from a two-diode shunt node in place of VCC, a mirror of repeated Nx = 1 stripes with a larger degeneration, and a second differential stage, DC-coupled or coupled through MIMs, alone or with the matched mirror or with rppd in its emitters. Note these results of the study:

- No one-stage candidate holds. With the allowance and the reserve, the gain floor at slow transistors with fast rppd at 125 C and 2.25 V misses by more than 2 dB.
- The shunt-fed reference does not follow VCC, but its feed resistor draws more current at 2.75 V, so the 30 mA row takes back what the slow corners gain.
- A DC-coupled second stage takes the first stage's offset into its current split. As the search raises the first stage's load, a few samples lose several dB of balance, and the sigma grows with them.
- The chosen circuit is the second stage coupled through MIMs, with the mirror of repeated Nx = 1 stripes. Its least margin is in `stability` at fast_cold, and it keeps every binding row with the reserve and the allowance. Its reference is RREF from VCC, as in the landed circuit, so it has no state without current and needs no start-up path.

`netlists/driver.spice` is still the first sizing. The re-sized driver takes the chosen circuit, states its own inductance bound with the reserve, and runs the 40 fixed samples once.

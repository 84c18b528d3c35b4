# Gain bench fixtures

Ideal-element stand-ins for the driver, written for `tests/test_driver_bench.py`. Each is a `driver` subcircuit with the driver's pins, so that `benches/driver_gain.sp` runs on it unchanged. The values are parameters that the test sets, and the test computes the same network's S-parameters by nodal analysis in NumPy.

| File | Network |
| --- | --- |
| `divider.spice` | IN through RP to OUTP and through RN to OUTN, RS from IN to GND, CP across RP and CN across RN, RV from VCC to GND |
| `active.spice` | a shunt RS at IN, a VCCS of GF from IN into OUTP and of GF into OUTN reversed, a VCCS of GR from OUTP back into IN, RP and RN from the outputs to GND |

# Compression bench fixtures

An ideal-element stand-in for the driver, written for `tests/test_driver_compression.py`. It is a `driver` subcircuit with the driver's pins and the inner nodes that the bench probes, so that `benches/driver_compression.sp` runs on it unchanged. The values are parameters that the test sets.

| File | Network |
| --- | --- |
| `limiter.spice` | RS of 50 ohm from IN to GND; OUTP driven to gain times v(IN), clipped at plus and minus clip, and halved before t_on and from t_off; OUTN driven to minus OUTP; RV from VCC to GND; each transistor's collector-emitter node pair driven to its base value plus its slope times v(IN) |

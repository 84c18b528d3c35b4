# Datasheet cases

`values.csv` is the stand-in's `spec/values.csv` of `make standin` on commit b5f5b59 with the mismatch samples after the third left out. `report.json` holds the version, verdict, area and the drc, lvs and lef sections of `report.json` from `signoff run signoff/filter.toml` on the same commit, with the work tree holding the shield check and the LEF.

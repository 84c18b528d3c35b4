Table I resonator with and without the test cell's MID lead

* Leave MID open in the bare copy and drop the 262 um TopMetal2 lead's ground capacitance,
* so that only the strip-line and its underpass remain
.include ../../models/inductors.spice
xcell P1 MID P2 0 inductor3
xbare Q1 NC Q2 0 inductor3 cg_mid=1e-21
v1 P1 0 dc 0 ac 1 portnum 1 z0 50
v2 P2 0 dc 0 ac 0 portnum 2 z0 50
v3 Q1 0 dc 0 ac 1 portnum 3 z0 50
v4 Q2 0 dc 0 ac 0 portnum 4 z0 50

.control
sp lin 1381 1G 70G
let cell_db = db(S_2_1)
let bare_db = db(S_4_3)
meas sp cell_notch_at min_at cell_db from=10G to=70G
meas sp cell_notch_db min cell_db from=10G to=70G
meas sp bare_notch_at min_at bare_db from=10G to=70G
meas sp bare_notch_db min bare_db from=10G to=70G
.endc

.end

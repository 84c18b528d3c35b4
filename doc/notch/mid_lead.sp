Table I resonator with and without the ground capacitance of the test cell's MID lead

* Set the middle bar's halves and the underpass to their cross-section values (26.2 aF/um over 20 um,
* 113.2 aF/um over 14 um), which drops the 262 um TopMetal2 lead to the MID pin that Magic adds to them
.include ../../models/inductors.spice
xcell P1 MID P2 0 inductor3
xbare Q1 NC Q2 0 inductor3 cg_s08=0.524f cg_s09=0.524f cg_lead=1.585f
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

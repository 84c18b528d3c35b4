Table I resonator swept past the bench's 70 GHz

* Feed the committed model end to end between two 50 ohm ports, MID open, as the resonator bench does.
* The ladders are fitted from 10 to 70 GHz, so a notch above 70 GHz is an estimate.
.include ../../models/inductors.spice
xcell P1 MID P2 0 inductor3
v1 P1 0 dc 0 ac 1 portnum 1 z0 50
v2 P2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 2981 1G 150G
let cell_db = db(S_2_1)
meas sp notch_at min_at cell_db from=10G to=150G
meas sp notch_db min cell_db from=10G to=150G
meas sp s21_46g find cell_db at=46.5G
meas sp s21_70g find cell_db at=70G
.endc

.end

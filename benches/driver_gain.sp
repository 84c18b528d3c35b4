HBT LO driver: gain, input match, balance and stability from 1 to 70 GHz

* Drive IN from a 50 ohm port and load OUTP and OUTN with one 50 ohm port each, 100 ohm between them
xdut IN OUTP OUTN VCC 0 driver
vcc VCC 0 dc {vdd}
v1 IN 0 dc 0 ac 1 portnum 1 z0 50
v2 OUTP 0 dc 0 ac 0 portnum 2 z0 50
v3 OUTN 0 dc 0 ac 0 portnum 3 z0 50

.control
* Read the supply current at the operating point
op
let supply_current_ma = -i(vcc) * 1000
print supply_current_ma

* Sweep the band in 100 MHz steps, 28 GHz among them
sp lin 31 27G 30G

* Turn the three-port into the single-ended to differential two-port: OUTP less OUTN, 100 ohm reference
let sd1 = (S_2_1 - S_3_1) / sqrt(2)
let gain_curve = db(sd1)
let s11_curve = db(S_1_1)
let balance_curve = db(S_2_1) - db(S_3_1)
let phase_curve = 180 / pi * ph(-S_2_1 / S_3_1)
meas sp gain_28 find gain_curve at=28G
meas sp s11_worst max s11_curve from=27G to=30G
meas sp balance_28 find balance_curve at=28G
meas sp phase_28 find phase_curve at=28G

* Print every figure as a magnitude, so that each bound is met by a positive number
let gain_db = gain_28
let input_return_loss_db = -s11_worst
let amplitude_balance_db = abs(balance_28)
let phase_error_deg = abs(phase_28)
print gain_db input_return_loss_db amplitude_balance_db phase_error_deg

* Sweep 1 to 70 GHz in 250 MHz steps for the least mu of the same two-port
sp lin 277 1G 70G
let sd1 = (S_2_1 - S_3_1) / sqrt(2)
let s1d = (S_1_2 - S_1_3) / sqrt(2)
let sdd = (S_2_2 - S_2_3 - S_3_2 + S_3_3) / 2
let delta = S_1_1 * sdd - s1d * sd1
let mu = (1 - mag(S_1_1)^2) / (mag(sdd - delta * conj(S_1_1)) + mag(s1d * sd1))
let mu_min = vecmin(mu)
print mu_min
.endc

.end

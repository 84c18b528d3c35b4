Folded strip-line resonator, S-parameters from 1 to 70 GHz

* Feed the strip end to end between two 50 ohm ports; leave the midpoint open
xdut P1 P2 MID 0 folded_line
v1 P1 0 dc 0 ac 1 portnum 1 z0 50
v2 P2 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 1381 1G 70G
let s21_db = db(S_2_1)
meas sp notch_at min_at s21_db from=10G to=70G
meas sp notch_s21_db min s21_db from=10G to=70G

* Print no figure for a minimum at an edge of the search, which is no notch
if notch_at > 10.5G & notch_at < 69.5G
  let notch_frequency_ghz = notch_at / 1e9
  let notch_depth_db = -notch_s21_db
  print notch_frequency_ghz
  print notch_depth_db
else
  echo "no notch from 10.5 to 69.5 GHz"
end
.endc

.end

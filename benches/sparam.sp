Two-zero bandpass filter, S-parameters from 1 to 70 GHz

* Feed the filter between two 50 ohm ports
xdut IN OUT 0 filter
v1 IN 0 dc 0 ac 1 portnum 1 z0 50
v2 OUT 0 dc 0 ac 0 portnum 2 z0 50

.control
* Sweep 1 to 20 GHz in 100 MHz steps
sp lin 191 1G 20G
let s21_db = db(S_2_1)
meas sp low_peak_db max s21_db
meas sp low_peak_hz max_at s21_db
meas sp s21_14ghz_db find s21_db at=14G

* Sweep 20 to 40 GHz in 10 MHz steps
sp lin 2001 20G 40G
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
meas sp mid_peak_db max s21_db
meas sp mid_peak_hz max_at s21_db
meas sp s11_worst_db max s11_db from=27G to=30G
meas sp s22_worst_db max s22_db from=27G to=30G

* Sweep 40 to 70 GHz in 100 MHz steps
sp lin 301 40G 70G
let s21_db = db(S_2_1)
meas sp high_peak_db max s21_db
meas sp high_peak_hz max_at s21_db
meas sp s21_42ghz_db find s21_db at=42G
meas sp s21_56ghz_db find s21_db at=56G

* Keep the greatest |S21| of the three sweeps, the earliest on a tie
* Each sweep's measures stay in its own plot, sp1 to sp3. A comparison with a vector that a failed measure left
* undefined is false, so a figure that needs it stays undefined.
if sp1.low_peak_db >= sp2.mid_peak_db & sp1.low_peak_db >= sp3.high_peak_db
  let peak_ghz = sp1.low_peak_hz / 1e9
  let insertion_loss_db = -sp1.low_peak_db
end
if sp2.mid_peak_db > sp1.low_peak_db & sp2.mid_peak_db >= sp3.high_peak_db
  let peak_ghz = sp2.mid_peak_hz / 1e9
  let insertion_loss_db = -sp2.mid_peak_db
end
if sp3.high_peak_db > sp1.low_peak_db & sp3.high_peak_db > sp2.mid_peak_db
  let peak_ghz = sp3.high_peak_hz / 1e9
  let insertion_loss_db = -sp3.high_peak_db
end

* Keep the worse port from 27 to 30 GHz
if sp2.s11_worst_db >= sp2.s22_worst_db
  let return_loss_db = -sp2.s11_worst_db
end
if sp2.s22_worst_db > sp2.s11_worst_db
  let return_loss_db = -sp2.s22_worst_db
end

* Turn the stopband |S21| into rejections
let rejection_14ghz_db = -sp1.s21_14ghz_db
let rejection_42ghz_db = -sp3.s21_42ghz_db
let rejection_56ghz_db = -sp3.s21_56ghz_db

* Print each figure, or say that it was not measured
foreach figure peak_ghz insertion_loss_db return_loss_db rejection_14ghz_db rejection_42ghz_db rejection_56ghz_db
  if $figure > -1e99
    print $figure
  else
    echo "$figure not measured"
  end
end
.endc

.end

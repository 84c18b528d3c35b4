HBT LO driver: output 1 dB compression and collector-emitter voltage at 28 GHz

* Drive IN from a 50 ohm source whose EMF has the amplitude amp, and load OUTP and OUTN with 50 ohm each
.param amp=0
xdut IN OUTP OUTN VCC 0 driver
vcc VCC 0 dc {vdd}
vs S 0 dc 0 sin(0 {amp} 28G)
rs S IN 50
rp OUTP 0 50
rn OUTN 0 50

.control
* Set the counts: samples a period, periods to settle, whole periods read, and the input steps in dBm
let frequency = 28e9
let points = 64
let settle = 100
let window = 10
let steps = 40
let first_dbm = -25
let step_db = 1

let period = 1 / frequency
let tstep = period / points
let tstart = settle * period
let tstop = (settle + window) * period
let last = window * points - 1

let k = 0
let found = 0
let gain_small = 0
let compression_before = 0
let vce_most = 0
while k < steps
  * Step the available input power
  let input_dbm = first_dbm + k * step_db
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^(input_dbm / 10))
  alterparam amp = $&amplitude
  reset
  tran $&tstep $&tstop $&tstart $&tstep
  linearize

  * Read the fundamental of OUTP less OUTN over whole periods
  let wave = v(outp)[0, $&last] - v(outn)[0, $&last]
  let phase = 2 * pi * frequency * (time[0, $&last] - tstart)
  let in_phase = 2 * mean(wave * cos(phase))
  let quadrature = 2 * mean(wave * sin(phase))
  let output_dbm = 10 * log10((in_phase^2 + quadrature^2) / (2 * 100) / 1e-3)

  * Take the largest collector-emitter voltage of the pair, the tail, the reference and the diodes
  let vce_step = vecmax(v(xdut.c1)[0, $&last] - v(xdut.e)[0, $&last])
  let vce_next = vecmax(v(xdut.c2)[0, $&last] - v(xdut.e)[0, $&last])
  if vce_next > vce_step
    let vce_step = vce_next
  end
  let vce_next = vecmax(v(xdut.e)[0, $&last] - v(xdut.t)[0, $&last])
  if vce_next > vce_step
    let vce_step = vce_next
  end
  let vce_next = vecmax(v(xdut.bt)[0, $&last] - v(xdut.r)[0, $&last])
  if vce_next > vce_step
    let vce_step = vce_next
  end
  let vce_next = vecmax(v(xdut.bias)[0, $&last] - v(xdut.d)[0, $&last])
  if vce_next > vce_step
    let vce_step = vce_next
  end
  let vce_next = vecmax(v(xdut.d)[0, $&last] - v(xdut.dr)[0, $&last])
  if vce_next > vce_step
    let vce_step = vce_next
  end

  * Carry the step's figures into the constants plot, where the loop's own vectors live
  set step_output = "$&output_dbm"
  set step_vce = "$&vce_step"
  setplot const
  destroy all
  let output_dbm = $step_output
  let vce_step = $step_vce
  if k = 0
    let gain_small = output_dbm - input_dbm
  end
  let compression = gain_small - (output_dbm - input_dbm)
  if vce_step > vce_most
    let vce_most = vce_step
  end
  echo "compression: step $&k, input $&input_dbm dBm, output $&output_dbm dBm, compression $&compression dB, VCE $&vce_step V"

  * Stop at the first step past 1 dB, and take the input by linear interpolation in dB between the last two
  if compression >= 1
    if k > 0
      let ip1db_dbm = input_dbm - step_db + step_db * (1 - compression_before) / (compression - compression_before)
      let found = 1
    end
    let k = steps
  end
  let compression_before = compression
  let k = k + 1
end

if found = 1
  let op1db_dbm = ip1db_dbm + gain_small - 1
  let gain_small_db = gain_small
  let vce_peak_v = vce_most
  print gain_small_db ip1db_dbm op1db_dbm vce_peak_v
else
  echo "compression: no 1 dB point between the first step and the last, so no figure is printed"
end
.endc

.end

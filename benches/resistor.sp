rppd bias resistor: resistance

xdut PLUS MINUS GND bias_resistor

* Apply 0.1 V and read the current returned at MINUS
vdrive PLUS 0 dc 0.1
vsense MINUS 0 dc 0

.control
op
let resistance_ohm = 0.1 / i(vsense)
print resistance_ohm
.endc

.end

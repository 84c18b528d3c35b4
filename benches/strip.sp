Folded strip-line series resistance at 10 MHz

* Drive P1, return through P2, leave the midpoint open
xdut P1 P2 MID 0 folded_line
vdrive P1 0 dc 0 ac 1
vreturn P2 0 dc 0

.control
ac lin 1 10Meg 10Meg

* Sense the strip at its own ends inside the model, past the leads and their vias
let current = i(vreturn)
let resistance_ohm = real((v(xdut.xl1.la_strip) - v(xdut.xl1.lb_strip)) / current)
let terminal_resistance_ohm = real(1 / current)
print resistance_ohm
print terminal_resistance_ohm
.endc

.end

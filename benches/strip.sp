Folded strip-line series resistance at 10 MHz

* Drive P1, return through P2, leave the midpoint open
xdut P1 P2 MID 0 folded_line
vdrive P1 0 dc 0 ac 1
vreturn P2 0 dc 0

.control
ac lin 1 10Meg 10Meg
let resistance_ohm = real(1 / i(vreturn))
print resistance_ohm
.endc

.end

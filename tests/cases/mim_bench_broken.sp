MIM capacitor bench that indexes a scalar, so that ngspice prints no figure

xdut PLUS MINUS mim_capacitor

* Drive the top plate and sense the current returned by the bottom plate
vdrive PLUS 0 dc 0 ac 1
vsense MINUS 0 dc 0

.control
ac lin 1 1G 1G
let capacitance_ff = imag(i(vsense)) / (2 * pi * frequency[0]) * 1e15
print capacitance_ff
.endc

.end

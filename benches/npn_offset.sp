npn13G2 pair: base-emitter offset at 1 mA a device

xdut C1 C2 B1 B2 E GND npn_pair

* Tie each device as a diode and force 1 mA into it
vtie1 C1 B1 dc 0
vtie2 C2 B2 dc 0
ifeed1 0 C1 dc 1m
ifeed2 0 C2 dc 1m
vemitter E 0 dc 0

.control
op
let offset_mv = (v(B1) - v(B2)) * 1000
let vbe_mv = (v(B1) - v(E)) * 1000
print offset_mv
print vbe_mv
.endc

.end

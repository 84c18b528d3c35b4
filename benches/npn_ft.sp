npn13G2 pair: transit frequency of Q1 at 1 mA

xdut C1 C2 B1 B2 E GND npn_pair

* Pull 1 mA from the emitters, hold the base at 0 V through a choke, and ground the emitter for AC
iemitter E 0 dc 1m
cemitter E 0 1
lchoke B1 0 1
iinput 0 B1 dc 0 ac 1
vcollector1 C1 0 dc {vdd}
vcollector2 C2 0 dc {vdd}

* Hold Q2 off
vbase2 B2 0 dc -1.5

* Read the current gain at 20 GHz, well above the beta corner, and extrapolate it at 20 dB a decade
.control
ac lin 1 20G 20G
let gain = mag(i(vcollector1))
let ft_ghz = 20 * gain
print ft_ghz
op
let ic_ma = -i(vcollector1) * 1000
print ic_ma
.endc

.end

* Passive divider with unequal arms
.subckt driver IN OUTP OUTN VCC GND
RS IN GND {rs}
RP IN OUTP {rp}
CP IN OUTP {cp}
CN IN OUTN {cn}
RN IN OUTN {rn}
RV VCC GND {rv}
.ends driver

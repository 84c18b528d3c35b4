* Controlled sources with feedback, for mu near 1
.subckt driver IN OUTP OUTN VCC GND
RS IN GND {rs}
GF GND OUTP IN GND {gf}
GN OUTN GND IN GND {gf}
GR GND IN OUTP GND {gr}
RP OUTP GND {rl}
RN OUTN GND {rl}
RV VCC GND 1k
.ends driver

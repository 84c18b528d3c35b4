* Hard limiter whose gain halves outside a time span, with collector-emitter voltages that follow the input
.subckt driver IN OUTP OUTN VCC GND
RS IN GND 50
BP OUTP GND V = ((time < {t_on} || time >= {t_off}) ? 0.5 : 1) * max(-{clip}, min({clip}, {gain} * v(IN)))
BN OUTN GND V = -v(OUTP)
RV VCC GND 1k

* Hold each transistor's collector-emitter voltage at its base value plus its slope times v(IN)
BE E GND V = 0.2
BC1 C1 E V = {q1_base} + {q1_slope} * v(IN)
BC2 C2 E V = {q2_base} + {q2_slope} * v(IN)
BT E T V = {qt_base} + {qt_slope} * v(IN)
BBT BT GND V = 1.5
BR BT R V = {qr_base} + {qr_slope} * v(IN)
BBIAS BIAS GND V = 2.0
BD1 BIAS D V = {qd1_base} + {qd1_slope} * v(IN)
BD2 D DR V = {qd2_base} + {qd2_slope} * v(IN)
.ends driver

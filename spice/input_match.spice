* LC match from the 100 ohm differential port to the transconductor gates,
* off the drawn core. Every element is a lumped model with Q = 10 at
* 900 MHz, so each carries a series resistance of abs(X) / 10.
.subckt input_match rf_p rf_n gate_p gate_n vss
.param fq = 900e6
.param lser = 35n        ; resonates the gate capacitance less the coil
.param cshunt = 0.2p     ; trims the real part to 50 ohm at the port
.param cblock = 6p       ; DC block, kept small so the gate bias settles in tens of ns
.param rl = {2 * 3.14159265 * fq * lser / 10}
.param rcs = {1 / (2 * 3.14159265 * fq * cshunt) / 10}
.param rcb = {1 / (2 * 3.14159265 * fq * cblock) / 10}

* SHUNT AT THE PORT
csp rf_p shp {cshunt}
rsp shp vss {rcs}
csn rf_n shn {cshunt}
rsn shn vss {rcs}

* DC BLOCK AND SERIES COIL
cbp rf_p bp {cblock}
rbp bp mp {rcb}
lgp mp lp {lser}
rlp lp gate_p {rl}
cbn rf_n bn {cblock}
rbn bn mn {rcb}
lgn mn ln {lser}
rln ln gate_n {rl}
.ends input_match

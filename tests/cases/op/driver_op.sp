* op of the draft driver, laid out as a signoff run folder
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include cells.spice
x1 INP INN DP DN OUTP OUTN VS VDD GND driver
vdd VDD GND dc {vdd}

* drain inductors with a Q of 10 at 2.4 GHz, ideal baluns
.param ldrain=8n
.param rdrain={ldrain*6.283185307*2.4e9/10}
.param lbalun=10u
LDP VS dpq {ldrain}
RDP dpq DP {rdrain}
LDN VS dnq {ldrain}
RDN dnq DN {rdrain}
LO1 OUTP cto {lbalun}
LO2 cto OUTN {lbalun}
RCTO cto GND 1m
LO3 out GND {lbalun*2}
RLOAD out GND 50
LI1 INP cti {lbalun}
LI2 cti INN {lbalun}
RCTI cti GND 1m
LI3 in GND {lbalun}
RSRC in GND 50
KO12 LO1 LO2 1
KO13 LO1 LO3 1
KO23 LO2 LO3 1
KI12 LI1 LI2 1
KI13 LI1 LI3 1
KI23 LI2 LI3 1

.control
set num_threads=1
op
let iq = -i(vdd)*1000
echo iq_ma = $&iq
write op.raw
.endc
.GLOBAL GND
.end

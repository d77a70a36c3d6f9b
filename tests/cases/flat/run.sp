* op of the small driver, on either form of cells.spice
* The tests copy this deck with driver.spice or the flat cells.spice as cells.spice and the kit's
* .spiceinit to a temporary folder and run PDK=ihp-sg13g2 ngspice -b run.sp there, which writes op.raw.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include cells.spice
x1 INP INN DP DN OUTP OUTN VS VDD GND driver
vdd VDD GND dc 3.3
RDP VS DP 2
RDN VS DN 400
RINP INP GND 50
RINN INN GND 50
ROUTP OUTP GND 50
ROUTN OUTN GND 50
.control
set num_threads=1
op
write op.raw
.endc
.GLOBAL GND
.end

* one sg13_lv_nmos at set terminal voltages
* The tests copy this deck, cells.spice and the kit's .spiceinit to a temporary folder
* and run PDK=ihp-sg13g2 ngspice -b run.sp there, which writes op.raw.
.lib cornerMOSlv.lib mos_tt
.include cells.spice
x1 D G S B one
vd D 0 dc 1.5
vg G 0 dc 1.1
vs S 0 dc 0.2
vb B 0 dc 0
.control
set num_threads=1
op
write op.raw
.endc
.end

* one sg13_lv_nmos with sine sources on its terminals
* The tests copy this deck, cells.spice and the kit's .spiceinit to a temporary folder
* and run PDK=ihp-sg13g2 ngspice -b run.sp there, which writes one.raw.
.lib cornerMOSlv.lib mos_tt
.include cells.spice
x1 D G S B one
vd D 0 dc 0 sin(1.0 0.6 1g)
vg G 0 dc 0 sin(0.5 0.3 1g 0 0 180)
vs S 0 dc 0.2
vb B 0 dc 0 sin(-0.2 0.2 1g 0 0 90)
.control
set num_threads=1
tran 31.25p 3n 0 5p
linearize
write one.raw
.endc
.end

* mirror bench: output over reference current of the extracted 1:4 mirrors, drains at equal voltage
** The reference takes the driver replica's current density, 0.042 mA per um of width (16.7 mA in 2 x 200 um
** of M1), so 0.42 mA into two fingers of 5 um. The output drain follows the reference's diode voltage.
xn nref nout 0 0 mirror_nmos_1x4
inref 0 nin dc {iref}
vnref nin nref dc 0
vnout nout nhold dc 0
enhold nhold 0 nref 0 1

xp pref pout psup psup mirror_pmos_1x4
ipref pin 0 dc {iref}
vpref pref pin dc 0
vpout phold pout dc 0
ephold phold 0 pref 0 1
vpsup psup 0 dc {vsupply}

xr rref 0 0 mirror_replica
irref 0 rref dc {iref}

.control
set num_threads=1
op
let nratio = -i(vnout)/i(vnref)
let pratio = -i(vpout)/i(vpref)
let nvgs = v(nref)
let pvsg = v(psup) - v(pref)
let rvgs = v(rref)
echo mirror_nmos_ratio = $&nratio
echo mirror_pmos_ratio = $&pratio
echo mirror_nmos_vgs_v = $&nvgs
echo mirror_pmos_vsg_v = $&pvsg
echo replica_vgs_v = $&rvgs
.endc

.lib cornerMOSlv.lib mos_tt
.include build/gds/mirror_nmos_1x4.spice
.include build/gds/mirror_pmos_1x4.spice
.include build/gds/mirror_replica.spice
.param iref=0.42m vsupply=1.2
.end

* capcol bench: capacitance between the plates of each extracted cap_cmim column at 2.4 GHz
x400f p400f m400f capcol_400f
x113f p113f m113f capcol_113f
x942f p942f m942f capcol_942f
* top plates driven, bottom plates held at AC ground through the sources that measure them
vp400f p400f 0 dc 0 ac 1
vm400f m400f 0 dc 0 ac 0
vp113f p113f 0 dc 0 ac 1
vm113f m113f 0 dc 0 ac 0
vp942f p942f 0 dc 0 ac 1
vm942f m942f 0 dc 0 ac 0

.control
set num_threads=1
let omega = 2*pi*2.4e9
ac lin 1 2.4g 2.4g
foreach cell 400f 113f 942f
  let c = imag(i(vm{$cell}))/omega*1e15
  echo c_{$cell}_ff = $&c
end
.endc

.lib cornerCAP.lib cap_typ
.include build/gds/capcol_400f.spice
.include build/gds/capcol_113f.spice
.include build/gds/capcol_942f.spice
.end

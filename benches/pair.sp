* pair bench: capacitance of each drain and each gate of the extracted pairs to everything else
** one copy of each pair for every measured net; that net carries 1 V AC and every other net sits at AC ground
** through its bias source, so the current in the driven net's source is its whole capacitance
xnda nda0 ndb0 nga0 ngb0 0 0 pair_nmos
xndb nda1 ndb1 nga1 ngb1 0 0 pair_nmos
xnga nda2 ndb2 nga2 ngb2 0 0 pair_nmos
xngb nda3 ndb3 nga3 ngb3 0 0 pair_nmos
xpda pda0 pdb0 pga0 pgb0 psup psup pair_pmos
xpdb pda1 pdb1 pga1 pgb1 psup psup pair_pmos
xpga pda2 pdb2 pga2 pgb2 psup psup pair_pmos
xpgb pda3 pdb3 pga3 pgb3 psup psup pair_pmos
xcda cda0 cdb0 cga0 cgb0 0 0 pair_nmos_cc
xcdb cda1 cdb1 cga1 cgb1 0 0 pair_nmos_cc
xcga cda2 cdb2 cga2 cgb2 0 0 pair_nmos_cc
xcgb cda3 cdb3 cga3 cgb3 0 0 pair_nmos_cc

* both sides of every pair in saturation at the same bias
vpsup psup 0 dc {vsupply}
vnmos_da0 nda0 0 dc {vdrain} ac 1
vnmos_db0 ndb0 0 dc {vdrain}
vnmos_ga0 nga0 0 dc {vgate}
vnmos_gb0 ngb0 0 dc {vgate}
vnmos_da1 nda1 0 dc {vdrain}
vnmos_db1 ndb1 0 dc {vdrain} ac 1
vnmos_ga1 nga1 0 dc {vgate}
vnmos_gb1 ngb1 0 dc {vgate}
vnmos_da2 nda2 0 dc {vdrain}
vnmos_db2 ndb2 0 dc {vdrain}
vnmos_ga2 nga2 0 dc {vgate} ac 1
vnmos_gb2 ngb2 0 dc {vgate}
vnmos_da3 nda3 0 dc {vdrain}
vnmos_db3 ndb3 0 dc {vdrain}
vnmos_ga3 nga3 0 dc {vgate}
vnmos_gb3 ngb3 0 dc {vgate} ac 1
vpmos_da0 pda0 0 dc {vsupply-vdrain} ac 1
vpmos_db0 pdb0 0 dc {vsupply-vdrain}
vpmos_ga0 pga0 0 dc {vsupply-vgate}
vpmos_gb0 pgb0 0 dc {vsupply-vgate}
vpmos_da1 pda1 0 dc {vsupply-vdrain}
vpmos_db1 pdb1 0 dc {vsupply-vdrain} ac 1
vpmos_ga1 pga1 0 dc {vsupply-vgate}
vpmos_gb1 pgb1 0 dc {vsupply-vgate}
vpmos_da2 pda2 0 dc {vsupply-vdrain}
vpmos_db2 pdb2 0 dc {vsupply-vdrain}
vpmos_ga2 pga2 0 dc {vsupply-vgate} ac 1
vpmos_gb2 pgb2 0 dc {vsupply-vgate}
vpmos_da3 pda3 0 dc {vsupply-vdrain}
vpmos_db3 pdb3 0 dc {vsupply-vdrain}
vpmos_ga3 pga3 0 dc {vsupply-vgate}
vpmos_gb3 pgb3 0 dc {vsupply-vgate} ac 1
vnmos_cc_da0 cda0 0 dc {vdrain} ac 1
vnmos_cc_db0 cdb0 0 dc {vdrain}
vnmos_cc_ga0 cga0 0 dc {vgate}
vnmos_cc_gb0 cgb0 0 dc {vgate}
vnmos_cc_da1 cda1 0 dc {vdrain}
vnmos_cc_db1 cdb1 0 dc {vdrain} ac 1
vnmos_cc_ga1 cga1 0 dc {vgate}
vnmos_cc_gb1 cgb1 0 dc {vgate}
vnmos_cc_da2 cda2 0 dc {vdrain}
vnmos_cc_db2 cdb2 0 dc {vdrain}
vnmos_cc_ga2 cga2 0 dc {vgate} ac 1
vnmos_cc_gb2 cgb2 0 dc {vgate}
vnmos_cc_da3 cda3 0 dc {vdrain}
vnmos_cc_db3 cdb3 0 dc {vdrain}
vnmos_cc_ga3 cga3 0 dc {vgate}
vnmos_cc_gb3 cgb3 0 dc {vgate} ac 1

.control
set num_threads=1
let omega = 2*pi*2.4e9
ac lin 1 2.4g 2.4g
* capacitance in fF of each driven net, then the difference of each two over their mean in %
foreach cell nmos pmos nmos_cc
  let da = -imag(i(v{$cell}_da0))/omega*1e15
  let db = -imag(i(v{$cell}_db1))/omega*1e15
  let ga = -imag(i(v{$cell}_ga2))/omega*1e15
  let gb = -imag(i(v{$cell}_gb3))/omega*1e15
  let drains = 200*abs(da - db)/(da + db)
  let gates = 200*abs(ga - gb)/(ga + gb)
  echo pair_{$cell}_da_ff = $&da
  echo pair_{$cell}_db_ff = $&db
  echo pair_{$cell}_ga_ff = $&ga
  echo pair_{$cell}_gb_ff = $&gb
  echo pair_{$cell}_drain_mismatch_pct = $&drains
  echo pair_{$cell}_gate_mismatch_pct = $&gates
end
.endc

.lib cornerMOSlv.lib mos_tt
.include build/gds/pair_nmos.spice
.include build/gds/pair_pmos.spice
.include build/gds/pair_nmos_cc.spice
.param vsupply=1.2 vgate=0.7 vdrain=0.6
.end

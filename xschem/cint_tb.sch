v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Internal-node capacitance of the merged and contacted three-device stacks. Every net of each stack is driven by the same 1 V AC source,
so only capacitance to the substrate (B, at ground) carries current. Each internal position is driven on all fingers together,
at j/3 of vdd, and its current gives the capacitance at 2.4 GHz, printed for every finger and summed.
By itself the schematic simulates the drawn netlists in build/gds at tt and 3.3 V. signoff and the hand check replace the MODEL
lines with the corner's models, the extracted cells and the corner's vdd, and the post script checks the supply reported as vdd_v.} -420 -420 0 0 0.3 0.3 {}
C {stack3.sym} 0 0 0 0 {name=xm cell=stack3_merged}
C {devices/lab_pin.sym} 0 -80 0 0 {name=ldm lab=dm}
C {devices/lab_pin.sym} -60 30 0 0 {name=lg1m lab=g1m}
C {devices/lab_pin.sym} -60 0 0 0 {name=lg2m lab=g2m}
C {devices/lab_pin.sym} -60 -30 0 0 {name=lg3m lab=g3m}
C {devices/lab_pin.sym} 0 80 0 0 {name=lsm lab=sm}
C {devices/gnd.sym} 60 0 0 0 {name=lbm lab=GND}
C {stack3.sym} 500 0 0 0 {name=xc cell=stack3_contacted}
C {devices/lab_pin.sym} 500 -80 0 0 {name=ldc lab=dc}
C {devices/lab_pin.sym} 440 30 0 0 {name=lg1c lab=g1c}
C {devices/lab_pin.sym} 440 0 0 0 {name=lg2c lab=g2c}
C {devices/lab_pin.sym} 440 -30 0 0 {name=lg3c lab=g3c}
C {devices/lab_pin.sym} 500 80 0 0 {name=lsc lab=sc}
C {devices/gnd.sym} 560 0 0 0 {name=lbc lab=GND}
C {devices/vsource.sym} -300 300 0 0 {name=vdm value="dc \{vdd\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -300 270 0 0 {name=lvdm lab=dm}
C {devices/gnd.sym} -300 330 0 0 {name=lgdm lab=GND}
C {devices/vsource.sym} -180 300 0 0 {name=vg1m value="dc \{vgs\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -180 270 0 0 {name=lvg1m lab=g1m}
C {devices/gnd.sym} -180 330 0 0 {name=lgg1m lab=GND}
C {devices/vsource.sym} -60 300 0 0 {name=vg2m value="dc \{vdd/3+vgs\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -60 270 0 0 {name=lvg2m lab=g2m}
C {devices/gnd.sym} -60 330 0 0 {name=lgg2m lab=GND}
C {devices/vsource.sym} 60 300 0 0 {name=vg3m value="dc \{2*vdd/3+vgs\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 60 270 0 0 {name=lvg3m lab=g3m}
C {devices/gnd.sym} 60 330 0 0 {name=lgg3m lab=GND}
C {devices/vsource.sym} 180 300 0 0 {name=vsm value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 180 270 0 0 {name=lvsm lab=sm}
C {devices/gnd.sym} 180 330 0 0 {name=lgsm lab=GND}
C {devices/vsource.sym} 400 300 0 0 {name=vdc value="dc \{vdd\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 400 270 0 0 {name=lvdc lab=dc}
C {devices/gnd.sym} 400 330 0 0 {name=lgdc lab=GND}
C {devices/vsource.sym} 520 300 0 0 {name=vg1c value="dc \{vgs\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 520 270 0 0 {name=lvg1c lab=g1c}
C {devices/gnd.sym} 520 330 0 0 {name=lgg1c lab=GND}
C {devices/vsource.sym} 640 300 0 0 {name=vg2c value="dc \{vdd/3+vgs\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 640 270 0 0 {name=lvg2c lab=g2c}
C {devices/gnd.sym} 640 330 0 0 {name=lgg2c lab=GND}
C {devices/vsource.sym} 760 300 0 0 {name=vg3c value="dc \{2*vdd/3+vgs\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 760 270 0 0 {name=lvg3c lab=g3c}
C {devices/gnd.sym} 760 330 0 0 {name=lgg3c lab=GND}
C {devices/vsource.sym} 880 300 0 0 {name=vsc value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 880 270 0 0 {name=lvsc lab=sc}
C {devices/gnd.sym} 880 330 0 0 {name=lgsc lab=GND}
C {devices/code_shown.sym} -420 450 0 0 {name=DRIVE only_toplevel=true value="* internal positions driven on every finger together
vmerged_1_0 xm.n1_0 0 dc \{1*vdd/3\} ac 1
vmerged_1_1 xm.n1_1 0 dc \{1*vdd/3\} ac 1
vmerged_1_2 xm.n1_2 0 dc \{1*vdd/3\} ac 1
vmerged_1_3 xm.n1_3 0 dc \{1*vdd/3\} ac 1
vmerged_1_4 xm.n1_4 0 dc \{1*vdd/3\} ac 1
vmerged_1_5 xm.n1_5 0 dc \{1*vdd/3\} ac 1
vmerged_1_6 xm.n1_6 0 dc \{1*vdd/3\} ac 1
vmerged_1_7 xm.n1_7 0 dc \{1*vdd/3\} ac 1
vmerged_2_0 xm.n2_0 0 dc \{2*vdd/3\} ac 1
vmerged_2_1 xm.n2_1 0 dc \{2*vdd/3\} ac 1
vmerged_2_2 xm.n2_2 0 dc \{2*vdd/3\} ac 1
vmerged_2_3 xm.n2_3 0 dc \{2*vdd/3\} ac 1
vmerged_2_4 xm.n2_4 0 dc \{2*vdd/3\} ac 1
vmerged_2_5 xm.n2_5 0 dc \{2*vdd/3\} ac 1
vmerged_2_6 xm.n2_6 0 dc \{2*vdd/3\} ac 1
vmerged_2_7 xm.n2_7 0 dc \{2*vdd/3\} ac 1
vcontacted_1_0 xc.n1_0 0 dc \{1*vdd/3\} ac 1
vcontacted_1_1 xc.n1_1 0 dc \{1*vdd/3\} ac 1
vcontacted_1_2 xc.n1_2 0 dc \{1*vdd/3\} ac 1
vcontacted_1_3 xc.n1_3 0 dc \{1*vdd/3\} ac 1
vcontacted_1_4 xc.n1_4 0 dc \{1*vdd/3\} ac 1
vcontacted_1_5 xc.n1_5 0 dc \{1*vdd/3\} ac 1
vcontacted_1_6 xc.n1_6 0 dc \{1*vdd/3\} ac 1
vcontacted_1_7 xc.n1_7 0 dc \{1*vdd/3\} ac 1
vcontacted_2_0 xc.n2_0 0 dc \{2*vdd/3\} ac 1
vcontacted_2_1 xc.n2_1 0 dc \{2*vdd/3\} ac 1
vcontacted_2_2 xc.n2_2 0 dc \{2*vdd/3\} ac 1
vcontacted_2_3 xc.n2_3 0 dc \{2*vdd/3\} ac 1
vcontacted_2_4 xc.n2_4 0 dc \{2*vdd/3\} ac 1
vcontacted_2_5 xc.n2_5 0 dc \{2*vdd/3\} ac 1
vcontacted_2_6 xc.n2_6 0 dc \{2*vdd/3\} ac 1
vcontacted_2_7 xc.n2_7 0 dc \{2*vdd/3\} ac 1"}
C {devices/code_shown.sym} 700 450 0 0 {name=CONTROL only_toplevel=true value="* gates held at their source voltage, so no channel forms, then 0.6 V above it
.param vgs=0
.control
set num_threads=1
let omega = 2*pi*2.4e9
op
let supply = v(dm)
echo vdd_v = $&supply
foreach overdrive 0 0.6
  alterparam vgs=$overdrive
  reset
  set tag = \\"\\"
  if $overdrive > 0
    set tag = _on
  end
  ac lin 1 2.4g 2.4g
  * every finger, then their sum
  foreach stack merged contacted
    foreach j 1 2
      let total = 0
      foreach f 0 1 2 3 4 5 6 7
        let finger = -imag(i(v\{$stack\}_\{$j\}_\{$f\}))/omega*1e15
        echo \{$stack\}_n\{$j\}\{$tag\}_f\{$f\}_ff = $&finger
        let total = total + finger
      end
      echo \{$stack\}_n\{$j\}\{$tag\}_ff = $&total
    end
  end
end
.endc"}
C {devices/code_shown.sym} 700 -420 0 0 {name=MODEL only_toplevel=true value=".lib cornerMOSlv.lib mos_tt
.include build/gds/stack3_merged.spice
.include build/gds/stack3_contacted.spice
.param vdd=3.3"}

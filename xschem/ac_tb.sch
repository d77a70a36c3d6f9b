v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Small-signal two-port of the driver between the 50 ohm port of the ideal input balun (1:2.83 in turns, 400 ohm differential)
and the 50 ohm port of the ideal centre-tapped output balun (100 ohm differential). benches/ac_post.py reads the S-parameters
and prints the gain and input match at 2.4 GHz and the least stability factor mu from 0.1 to 10 GHz.} -1000 -780 0 0 0.3 0.3 {}
C {driver.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=b1 lab=INP}
C {devices/lab_pin.sym} -100 40 0 0 {name=b2 lab=INN}
C {devices/lab_pin.sym} 100 -60 0 1 {name=b3 lab=DP}
C {devices/lab_pin.sym} 100 60 0 1 {name=b4 lab=DN}
C {devices/lab_pin.sym} 100 -20 0 1 {name=b5 lab=OUTP}
C {devices/lab_pin.sym} 100 20 0 1 {name=b6 lab=OUTN}
C {devices/lab_pin.sym} 40 -120 0 0 {name=b7 lab=VS}
C {devices/lab_pin.sym} -40 -120 0 0 {name=b8 lab=VDD}
C {devices/gnd.sym} 0 120 0 0 {name=b9 lab=GND}
C {devices/vsource.sym} -300 -200 0 0 {name=vdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=b10 lab=VDD}
C {devices/gnd.sym} -300 -170 0 0 {name=b11 lab=GND}
C {devices/ind.sym} 300 -300 0 0 {name=LDP value=\{ldrain\} m=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=b12 lab=VS}
C {devices/lab_pin.sym} 300 -270 0 0 {name=b13 lab=dpq}
C {devices/res.sym} 300 -200 0 0 {name=RDP value=\{rdrain\} m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=b14 lab=dpq}
C {devices/lab_pin.sym} 300 -170 0 0 {name=b15 lab=DP}
C {devices/ind.sym} 400 -300 0 0 {name=LDN value=\{ldrain\} m=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=b16 lab=VS}
C {devices/lab_pin.sym} 400 -270 0 0 {name=b17 lab=dnq}
C {devices/res.sym} 400 -200 0 0 {name=RDN value=\{rdrain\} m=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=b18 lab=dnq}
C {devices/lab_pin.sym} 400 -170 0 0 {name=b19 lab=DN}
C {devices/ind.sym} 600 -60 0 0 {name=LO1 value=\{lbalun\} m=1}
C {devices/lab_pin.sym} 600 -90 0 0 {name=b20 lab=OUTP}
C {devices/lab_pin.sym} 600 -30 0 0 {name=b21 lab=cto}
C {devices/ind.sym} 600 40 0 0 {name=LO2 value=\{lbalun\} m=1}
C {devices/lab_pin.sym} 600 10 0 0 {name=b22 lab=cto}
C {devices/lab_pin.sym} 600 70 0 0 {name=b23 lab=OUTN}
C {devices/res.sym} 520 -10 0 0 {name=RCTO value=1m m=1}
C {devices/lab_pin.sym} 520 -40 0 0 {name=b24 lab=cto}
C {devices/gnd.sym} 520 20 0 0 {name=b25 lab=GND}
C {devices/ind.sym} 700 -10 0 0 {name=LO3 value=\{lbalun*4/nout/nout\} m=1}
C {devices/lab_pin.sym} 700 -40 0 0 {name=b26 lab=out}
C {devices/gnd.sym} 700 20 0 0 {name=b27 lab=GND}
C {devices/ind.sym} -600 -60 0 0 {name=LI1 value=\{lbalun\} m=1}
C {devices/lab_pin.sym} -600 -90 0 0 {name=b28 lab=ipb}
C {devices/lab_pin.sym} -600 -30 0 0 {name=b29 lab=cti}
C {devices/ind.sym} -600 40 0 0 {name=LI2 value=\{lbalun\} m=1}
C {devices/lab_pin.sym} -600 10 0 0 {name=b30 lab=cti}
C {devices/lab_pin.sym} -600 70 0 0 {name=b31 lab=inb}
C {devices/res.sym} -520 -10 0 0 {name=RCTI value=1m m=1}
C {devices/lab_pin.sym} -520 -40 0 0 {name=b32 lab=cti}
C {devices/gnd.sym} -520 20 0 0 {name=b33 lab=GND}
C {devices/ind.sym} -700 -10 0 0 {name=LI3 value=\{lbalun*4/nin/nin\} m=1}
C {devices/lab_pin.sym} -700 -40 0 0 {name=b34 lab=in}
C {devices/gnd.sym} -700 20 0 0 {name=b35 lab=GND}
C {devices/code_shown.sym} -1000 -600 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/driver/driver_stack.spice
"}
C {devices/code_shown.sym} -1000 -380 0 0 {name=BENCH only_toplevel=true value="* supply, Q = 10 drain and input inductors at 2.4 GHz, ideal baluns, simulator tolerance
.options reltol=1e-4
.param vdd=3.3
.param ldrain=6n
.param rdrain=\{ldrain*6.283185307*2.4e9/10\}
.param lbalun=10u
.param nin=1.371
.param nout=1.414213562
KO12 LO1 LO2 1
KO13 LO1 LO3 1
KO23 LO2 LO3 1
KI12 LI1 LI2 1
KI13 LI1 LI3 1
KI23 LI2 LI3 1"}
C {devices/vsource.sym} -800 -10 0 0 {name=vp1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {devices/lab_pin.sym} -800 -40 0 0 {name=b36 lab=in}
C {devices/gnd.sym} -800 20 0 0 {name=b37 lab=GND}
C {devices/vsource.sym} 800 -10 0 0 {name=vp2 value="dc 0 ac 0 portnum 2 z0 50" savecurrent=false}
C {devices/lab_pin.sym} 800 -40 0 0 {name=b38 lab=out}
C {devices/gnd.sym} 800 20 0 0 {name=b39 lab=GND}
C {devices/code_shown.sym} -1000 200 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
sp dec 20 0.1g 10g
write sweep.raw s_1_1 s_1_2 s_2_1 s_2_2
sp lin 1 2.4g 2.4g
write f0.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
"}
C {devices/ind.sym} -450 -200 0 0 {name=LSP value=9.2n m=1}
C {devices/lab_pin.sym} -450 -230 0 0 {name=b60 lab=ipb}
C {devices/lab_pin.sym} -450 -170 0 0 {name=b61 lab=ipq}
C {devices/res.sym} -450 -120 0 0 {name=RSP value=13.87 m=1}
C {devices/lab_pin.sym} -450 -150 0 0 {name=b62 lab=ipq}
C {devices/lab_pin.sym} -450 -90 0 0 {name=b63 lab=INP}
C {devices/ind.sym} -350 -200 0 0 {name=LSN value=9.2n m=1}
C {devices/lab_pin.sym} -350 -230 0 0 {name=b66 lab=inb}
C {devices/lab_pin.sym} -350 -170 0 0 {name=b67 lab=inq}
C {devices/res.sym} -350 -120 0 0 {name=RSN value=13.87 m=1}
C {devices/lab_pin.sym} -350 -150 0 0 {name=b68 lab=inq}
C {devices/lab_pin.sym} -350 -90 0 0 {name=b69 lab=INN}

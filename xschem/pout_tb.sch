v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
T {Power sweep of the driver: one transient at each corner, the available input power stepped from -25 dBm in 4 dB steps,
then from -12 to +3 dBm in 0.5 dB steps, 8 RF periods a step. benches/pout_post.py takes the output power, P1dB, PAE and the
stress of every device from the last 4 periods of each step. The envelope env holds the EMF amplitude of each step,
sqrt(8 x 50 ohm x Pavail).} -1000 -800 0 0 0.3 0.3 {}
C {devices/res.sym} 800 -10 0 0 {name=RLOAD value=50 m=1}
C {devices/lab_pin.sym} 800 -40 0 0 {name=b38 lab=out}
C {devices/gnd.sym} 800 20 0 0 {name=b39 lab=GND}
C {devices/res.sym} -800 -10 0 0 {name=RSRC value=50 m=1}
C {devices/lab_pin.sym} -800 -40 0 0 {name=b36 lab=in}
C {devices/lab_pin.sym} -800 20 0 0 {name=b37 lab=src}
C {devices/bsource.sym} -900 100 0 0 {name=Bsrc VAR=V FUNC="v(env)*sin(6.283185307*2.4e9*time)"}
C {devices/lab_pin.sym} -900 70 0 0 {name=b40 lab=src}
C {devices/gnd.sym} -900 130 0 0 {name=b41 lab=GND}
C {devices/vsource.sym} -1000 100 0 0 {name=venv value="pwl(0 0 1.000000e-13 0.035566 3.333333e-09 0.035566 3.333433e-09 0.056368 6.666667e-09 0.056368 6.666767e-09 0.089337 1.000000e-08 0.089337 1.000010e-08 0.141589 1.333333e-08 0.141589 1.333343e-08 0.158866 1.666667e-08 0.158866 1.666677e-08 0.168279 2.000000e-08 0.168279 2.000010e-08 0.178250 2.333333e-08 0.178250 2.333343e-08 0.188812 2.666667e-08 0.188812 2.666677e-08 0.200000 3.000000e-08 0.200000 3.000010e-08 0.211851 3.333333e-08 0.211851 3.333343e-08 0.224404 3.666667e-08 0.224404 3.666677e-08 0.237700 4.000000e-08 0.237700 4.000010e-08 0.251785 4.333333e-08 0.251785 4.333343e-08 0.266704 4.666667e-08 0.266704 4.666677e-08 0.282508 5.000000e-08 0.282508 5.000010e-08 0.299247 5.333333e-08 0.299247 5.333343e-08 0.316979 5.666667e-08 0.316979 5.666677e-08 0.335761 6.000000e-08 0.335761 6.000010e-08 0.355656 6.333333e-08 0.355656 6.333343e-08 0.376730 6.666667e-08 0.376730 6.666677e-08 0.399052 7.000000e-08 0.399052 7.000010e-08 0.422698 7.333333e-08 0.422698 7.333343e-08 0.447744 7.666667e-08 0.447744 7.666677e-08 0.474275 8.000000e-08 0.474275 8.000010e-08 0.502377 8.333333e-08 0.502377 8.333343e-08 0.532145 8.666667e-08 0.532145 8.666677e-08 0.563677 9.000000e-08 0.563677 9.000010e-08 0.597077 9.333333e-08 0.597077 9.333343e-08 0.632456 9.666667e-08 0.632456 9.666677e-08 0.669931 1.000000e-07 0.669931 1.000001e-07 0.709627 1.033333e-07 0.709627 1.033334e-07 0.751675 1.066667e-07 0.751675 1.066668e-07 0.796214 1.100000e-07 0.796214 1.100001e-07 0.843393 1.133333e-07 0.843393 1.133334e-07 0.893367 1.166667e-07 0.893367)" savecurrent=false}
C {devices/lab_pin.sym} -1000 70 0 0 {name=b42 lab=env}
C {devices/gnd.sym} -1000 130 0 0 {name=b43 lab=GND}
C {devices/code_shown.sym} -1000 200 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
echo steps = 35
echo step_periods = 8
echo window_periods = 4
echo f0_hz = 2.4e9
tran 13.020833333333333p 116.666666667n 0 6.5104166666666667p
linearize
let supply = v(vdd)[0]
echo vdd_v = $&supply
write pout.raw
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

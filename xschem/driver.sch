v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.4 GHz differential triple-cascode driver. Each side is one merged three-device stack (drawn by crumb prim stack).
M1 is biased from the replica MR1, MR2. M2 and M3 gates follow the divider taps X2, X3 through the diodes MD2, MD3,
so each gate bias tracks the VGS of its device with body effect. VS is the stack supply behind the dropping resistor RDROP.} -1200 -960 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1160 -800 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -1160 -770 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -1160 -740 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} -1160 -710 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} -1160 -680 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -1160 -650 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -1160 -620 0 0 {name=p7 lab=VS}
C {devices/iopin.sym} -1160 -590 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1160 -560 0 0 {name=p9 lab=VSS}
C {stack3.sym} 0 0 0 0 {name=xsp cell=driver_stack}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} -60 30 0 0 {name=l2 lab=G1P}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=G2P}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l4 lab=G3P}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 lab=VSS}
C {stack3.sym} 400 0 0 0 {name=xsn cell=driver_stack}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l7 lab=DN}
C {devices/lab_pin.sym} 340 30 0 0 {name=l8 lab=G1N}
C {devices/lab_pin.sym} 340 0 0 0 {name=l9 lab=G2N}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l10 lab=G3N}
C {devices/lab_pin.sym} 400 80 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} -800 -400 0 0 {name=RDROP w=32e-6 l=2.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 -430 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -800 -370 0 0 {name=l14 lab=VS}
C {sg13g2_pr/rppd.sym} -700 -400 0 0 {name=RREF w=1e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 -430 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -700 -370 0 0 {name=l16 lab=VB1}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -250 0 0 {name=MR1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -700 -280 0 0 {name=l17 lab=VB1}
C {devices/lab_pin.sym} -740 -250 0 0 {name=l18 lab=VB1}
C {devices/lab_pin.sym} -700 -220 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -700 -250 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -250 0 0 {name=MR2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -280 0 0 {name=l21 lab=VB1}
C {devices/lab_pin.sym} -640 -250 0 0 {name=l22 lab=VB1}
C {devices/lab_pin.sym} -600 -220 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -600 -250 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -250 0 0 {name=MCAP1 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 -280 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -540 -250 0 0 {name=l26 lab=VB1}
C {devices/lab_pin.sym} -500 -220 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -250 0 0 {name=MCAP2 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -440 -250 0 0 {name=l30 lab=VB1}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -400 -250 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=RB1P w=1e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l33 lab=VB1}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l34 lab=G1P}
C {sg13g2_pr/rppd.sym} -200 -250 0 0 {name=RB1N w=1e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l35 lab=VB1}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l36 lab=G1N}
C {sg13g2_pr/cap_cmim.sym} -300 -400 0 0 {name=CINP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l37 lab=INP}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l38 lab=G1P}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=CINN model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l39 lab=INN}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l40 lab=G1N}
C {sg13g2_pr/cap_cmim.sym} -300 -520 0 0 {name=CSHP model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -550 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l88 lab=INP}
C {sg13g2_pr/cap_cmim.sym} -200 -520 0 0 {name=CSHN model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -550 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} -200 -490 0 0 {name=l90 lab=INN}
C {sg13g2_pr/rppd.sym} -800 100 0 0 {name=RLC w=0.5e-6 l=9.98e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 70 0 0 {name=l41 lab=VS}
C {devices/lab_pin.sym} -800 130 0 0 {name=l42 lab=X3}
C {sg13g2_pr/rppd.sym} -800 200 0 0 {name=RLB w=0.5e-6 l=8.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 170 0 0 {name=l43 lab=X3}
C {devices/lab_pin.sym} -800 230 0 0 {name=l44 lab=X2}
C {sg13g2_pr/rppd.sym} -800 300 0 0 {name=RLA w=1e-6 l=9.445e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 270 0 0 {name=l45 lab=X2}
C {devices/lab_pin.sym} -800 330 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/rppd.sym} -650 100 0 0 {name=RF3 w=0.5e-6 l=17e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -650 70 0 0 {name=l47 lab=VS}
C {devices/lab_pin.sym} -650 130 0 0 {name=l48 lab=T3}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 200 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -650 170 0 0 {name=l49 lab=T3}
C {devices/lab_pin.sym} -690 200 0 0 {name=l50 lab=T3}
C {devices/lab_pin.sym} -650 230 0 0 {name=l51 lab=X3}
C {devices/lab_pin.sym} -650 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/rppd.sym} -500 100 0 0 {name=RF2 w=0.5e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 70 0 0 {name=l53 lab=VS}
C {devices/lab_pin.sym} -500 130 0 0 {name=l54 lab=T2}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 200 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 170 0 0 {name=l55 lab=T2}
C {devices/lab_pin.sym} -540 200 0 0 {name=l56 lab=T2}
C {devices/lab_pin.sym} -500 230 0 0 {name=l57 lab=X2}
C {devices/lab_pin.sym} -500 200 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=CT3 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 170 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -400 230 0 0 {name=l60 lab=T3}
C {sg13g2_pr/cap_cmim.sym} -320 200 0 0 {name=CT2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 170 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} -320 230 0 0 {name=l62 lab=T2}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RG3P w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 70 0 0 {name=l63 lab=T3}
C {devices/lab_pin.sym} -200 130 0 0 {name=l64 lab=G3P}
C {sg13g2_pr/rppd.sym} -120 100 0 0 {name=RG3N w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -120 70 0 0 {name=l65 lab=T3}
C {devices/lab_pin.sym} -120 130 0 0 {name=l66 lab=G3N}
C {sg13g2_pr/rppd.sym} -40 100 0 0 {name=RG2P w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -40 70 0 0 {name=l67 lab=T2}
C {devices/lab_pin.sym} -40 130 0 0 {name=l68 lab=G2P}
C {sg13g2_pr/rppd.sym} 40 100 0 0 {name=RG2N w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 70 0 0 {name=l69 lab=T2}
C {devices/lab_pin.sym} 40 130 0 0 {name=l70 lab=G2N}
C {sg13g2_pr/cap_cmim.sym} -200 250 0 0 {name=C3P model=cap_cmim w=8.64e-6 l=8.64e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 220 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} -200 280 0 0 {name=l72 lab=G3P}
C {sg13g2_pr/cap_cmim.sym} -120 250 0 0 {name=C3N model=cap_cmim w=8.64e-6 l=8.64e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 220 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -120 280 0 0 {name=l74 lab=G3N}
C {sg13g2_pr/cap_cmim.sym} -40 250 0 0 {name=C2P model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 220 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -40 280 0 0 {name=l76 lab=G2P}
C {sg13g2_pr/cap_cmim.sym} 40 250 0 0 {name=C2N model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 220 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 40 280 0 0 {name=l78 lab=G2N}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=COP model=cap_cmim w=24.44e-6 l=24.44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l79 lab=DP}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l80 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 280 -250 0 0 {name=CON model=cap_cmim w=24.44e-6 l=24.44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l81 lab=DN}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l82 lab=OUTN}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=ROP w=1e-6 l=4.225e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/rppd.sym} 280 -400 0 0 {name=RON w=1e-6 l=4.225e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l85 lab=OUTN}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l86 lab=VSS}

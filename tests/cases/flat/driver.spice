** a small driver, two fingers a stack, in the schematic's form
.subckt driver INP INN DP DN OUTP OUTN VS VDD VSS
xsp DP G1P G2P G3P VSS VSS driver_stack
xsn DN G1N G2N G3N VSS VSS driver_stack
XRDROP VDD VS VSS rppd w=32e-6 l=2.42e-6 m=1 b=0
XRREF VDD VB1 VSS rppd w=1e-6 l=28e-6 m=1 b=0
XMR1 VB1 VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMR2 VB1 VB1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMCAP1 VSS VB1 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XMCAP2 VSS VB1 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
XRB1P VB1 G1P VSS rppd w=1e-6 l=1e-6 m=1 b=0
XRB1N VB1 G1N VSS rppd w=1e-6 l=1e-6 m=1 b=0
XRLC VS X3 VSS rppd w=0.5e-6 l=9.98e-6 m=1 b=0
XRLB X3 X2 VSS rppd w=0.5e-6 l=8.38e-6 m=1 b=0
XRLA X2 VSS VSS rppd w=0.5e-6 l=4.64e-6 m=1 b=0
XRF3 VS T3 VSS rppd w=0.5e-6 l=17e-6 m=1 b=0
XMD3 T3 T3 X3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRF2 VS T2 VSS rppd w=0.5e-6 l=31e-6 m=1 b=0
XMD2 T2 T2 X2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRG3P T3 G3P VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XRG3N T3 G3N VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XRG2P T2 G2P VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XRG2N T2 G2N VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
.subckt driver_stack D G1 G2 G3 S B
XM1_0 n1_0 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_0 n2_0 G2 n1_0 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_0 D G3 n2_0 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_1 n1_1 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_1 n2_1 G2 n1_1 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_1 D G3 n2_1 B sg13_lv_nmos w=5u l=0.13u ng=1
.ends

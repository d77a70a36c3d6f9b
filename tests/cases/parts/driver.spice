** a small driver netlist in the form make driver writes: two fingers a stack, a few bias parts
.subckt driver INP INN DP DN OUTP OUTN VS VDD VSS
*.PININFO INP:B INN:B DP:B DN:B OUTP:B OUTN:B VS:B VDD:B VSS:B
xsp DP G1P G2P G3P VSS VSS driver_stack
xsn DN G1N G2N G3N VSS VSS driver_stack
XRDROP VDD VS VSS rppd w=32e-6 l=2.42e-6 m=1 b=0
XMR1 VB1 VB1 VSS VSS sg13_lv_nmos w=5u
+ l=0.13u ng=1 m=1
XCINP INP G1P cap_cmim w=25e-6 l=25e-6 m=1
.ends
* driver_stack: 3-device merged stack, 2 finger(s) of w=2.5u l=0.15u
.subckt driver_stack D G1 G2 G3 S B
XM1_0 n1_0 G1 S B sg13_lv_nmos w=2.5u l=0.15u ng=1
XM2_0 n2_0 G2 n1_0 B sg13_lv_nmos w=2.5u l=0.15u ng=1
XM3_0 D G3 n2_0 B sg13_lv_nmos w=2.5u l=0.15u ng=1
XM1_1 n1_1 G1 S B sg13_lv_nmos w=2.5u l=0.15u ng=1
XM2_1 n2_1 G2 n1_1 B sg13_lv_nmos w=2.5u l=0.15u ng=1
XM3_1 D G3 n2_1 B sg13_lv_nmos w=2.5u l=0.15u ng=1
.ends

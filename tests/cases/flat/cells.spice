* the small driver of driver.spice in the flat form of an extraction, written directly in that form, not by an extractor
* Devices are renumbered, some diffusions swapped and some nets in lower case, as Magic writes them.
.subckt driver INP INN DP DN OUTP OUTN VS VDD VSS
X0 xsp_n1_0 G1P VSS VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X1 xsp_n1_0 G2P xsp_n2_0 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X2 DP G3P xsp_n2_0 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X3 VSS G1P xsp_n1_1 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X4 xsp_n2_1 G2P xsp_n1_1 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X5 xsp_n2_1 G3P DP VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X6 xsn_n1_0 g1n VSS VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X7 xsn_n2_0 g2n xsn_n1_0 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X8 DN g3n xsn_n2_0 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X9 xsn_n1_1 g1n VSS VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X10 xsn_n2_1 g2n xsn_n1_1 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X11 DN g3n xsn_n2_1 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X12 VSS vb1 VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X13 vb1 vb1 VSS VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X14 VSS vb1 VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X15 VSS vb1 vb1 VSS sg13_lv_nmos ad=0.95p pd=10.38u as=0.95p ps=10.38u w=5u l=0.13u pre_layout=0
X16 x2 t2 t2 VSS sg13_lv_nmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X17 t3 t3 x3 VSS sg13_lv_nmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X18 VDD VS VSS rppd w=32u l=2.42u b=0
X19 VDD vb1 VSS rppd w=1u l=28u b=0
X20 vb1 G1P VSS rppd w=1u l=1u b=0
X21 vb1 g1n VSS rppd w=1u l=1u b=0
X22 VS x3 VSS rppd w=0.5u l=9.98u b=0
X23 x3 x2 VSS rppd w=0.5u l=8.38u b=0
X24 x2 VSS VSS rppd w=0.5u l=4.64u b=0
X25 VS t3 VSS rppd w=0.5u l=17u b=0
X26 VS t2 VSS rppd w=0.5u l=31u b=0
X27 t3 G3P VSS rppd w=0.5u l=10u b=0
X28 t3 g3n VSS rppd w=0.5u l=10u b=0
X29 t2 G2P VSS rppd w=0.5u l=10u b=0
X30 t2 g2n VSS rppd w=0.5u l=10u b=0
Cw0 VSS DP 4.8819e-16
Cw1 VSS DN 4.8819e-16
Cw2 G1P xsp_n1_0 1.2e-16
.ends

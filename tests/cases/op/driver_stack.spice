* driver_stack: 3-device merged stack, 28 finger(s) of w=5u l=0.13u
* written by crumb prim stack
.subckt driver_stack D G1 G2 G3 S B
XM1_0 n1_0 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_0 n2_0 G2 n1_0 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_0 D G3 n2_0 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_1 n1_1 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_1 n2_1 G2 n1_1 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_1 D G3 n2_1 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_2 n1_2 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_2 n2_2 G2 n1_2 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_2 D G3 n2_2 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_3 n1_3 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_3 n2_3 G2 n1_3 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_3 D G3 n2_3 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_4 n1_4 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_4 n2_4 G2 n1_4 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_4 D G3 n2_4 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_5 n1_5 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_5 n2_5 G2 n1_5 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_5 D G3 n2_5 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_6 n1_6 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_6 n2_6 G2 n1_6 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_6 D G3 n2_6 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_7 n1_7 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_7 n2_7 G2 n1_7 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_7 D G3 n2_7 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_8 n1_8 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_8 n2_8 G2 n1_8 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_8 D G3 n2_8 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_9 n1_9 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_9 n2_9 G2 n1_9 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_9 D G3 n2_9 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_10 n1_10 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_10 n2_10 G2 n1_10 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_10 D G3 n2_10 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_11 n1_11 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_11 n2_11 G2 n1_11 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_11 D G3 n2_11 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_12 n1_12 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_12 n2_12 G2 n1_12 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_12 D G3 n2_12 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_13 n1_13 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_13 n2_13 G2 n1_13 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_13 D G3 n2_13 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_14 n1_14 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_14 n2_14 G2 n1_14 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_14 D G3 n2_14 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_15 n1_15 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_15 n2_15 G2 n1_15 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_15 D G3 n2_15 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_16 n1_16 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_16 n2_16 G2 n1_16 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_16 D G3 n2_16 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_17 n1_17 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_17 n2_17 G2 n1_17 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_17 D G3 n2_17 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_18 n1_18 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_18 n2_18 G2 n1_18 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_18 D G3 n2_18 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_19 n1_19 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_19 n2_19 G2 n1_19 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_19 D G3 n2_19 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_20 n1_20 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_20 n2_20 G2 n1_20 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_20 D G3 n2_20 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_21 n1_21 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_21 n2_21 G2 n1_21 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_21 D G3 n2_21 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_22 n1_22 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_22 n2_22 G2 n1_22 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_22 D G3 n2_22 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_23 n1_23 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_23 n2_23 G2 n1_23 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_23 D G3 n2_23 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_24 n1_24 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_24 n2_24 G2 n1_24 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_24 D G3 n2_24 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_25 n1_25 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_25 n2_25 G2 n1_25 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_25 D G3 n2_25 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_26 n1_26 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_26 n2_26 G2 n1_26 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_26 D G3 n2_26 B sg13_lv_nmos w=5u l=0.13u ng=1
XM1_27 n1_27 G1 S B sg13_lv_nmos w=5u l=0.13u ng=1
XM2_27 n2_27 G2 n1_27 B sg13_lv_nmos w=5u l=0.13u ng=1
XM3_27 D G3 n2_27 B sg13_lv_nmos w=5u l=0.13u ng=1
.ends

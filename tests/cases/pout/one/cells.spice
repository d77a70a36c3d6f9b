* one device, its source lifted 0.1 V above the S port by an inner source
.subckt one D G S B
vlift mid S dc 0.1
XM1 D G mid B sg13_lv_nmos w=1u l=0.13u ng=1
.ends

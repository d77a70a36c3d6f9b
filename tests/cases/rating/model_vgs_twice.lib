* Low Voltage (lv) MOS Transistors
*
* Model:                                PSP 103.6
* Maximum drain-source voltage:         1.5
*
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
+ VGS_MAX = 1.7
+ tox           =  2.24e-09
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

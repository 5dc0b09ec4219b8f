* MUX2_X4 2:1 multiplexer, X = S ? D1 : D0
.SUBCKT MUX2_X4 D0 D1 S X VDD VSS
* select inverter
MN0 SN S VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 SN S VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* two clocked inverters on XN, D0 passed while S is low, D1 while S is high
MN1 NS0 SN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 XN D0 NS0 VSS sg13_lv_nmos W=0.74u L=0.13u
MN3 XN D1 NS1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN4 NS1 S VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 PS0 S VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 XN D0 PS0 VDD sg13_lv_pmos W=1.12u L=0.13u
MP3 XN D1 PS1 VDD sg13_lv_pmos W=1.12u L=0.13u
MP4 PS1 SN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* output inverter, four fingers
MN5 X XN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN6 X XN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN7 X XN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN8 X XN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP5 X XN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP6 X XN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP7 X XN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP8 X XN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS MUX2_X4

* FAI_X2 with no sum stage
.SUBCKT FAI_X2 A B CI CON SN VDD VSS
* carry pull-down
MN1 CON CI n_ci VSS sg13_lv_nmos W=1.2u L=0.13u
MN2 n_ci A VSS VSS sg13_lv_nmos W=1.2u L=0.13u
MN3 n_ci B VSS VSS sg13_lv_nmos W=1.2u L=0.13u
MN4 CON A n_ab VSS sg13_lv_nmos W=1.2u L=0.13u
MN5 n_ab B VSS VSS sg13_lv_nmos W=1.2u L=0.13u
* carry pull-up
MP1 CON CI p_ci VDD sg13_lv_pmos W=1.6u L=0.13u
MP2 p_ci A VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP3 p_ci B VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP4 CON A p_ab VDD sg13_lv_pmos W=1.6u L=0.13u
MP5 p_ab B VDD VDD sg13_lv_pmos W=1.6u L=0.13u
.ENDS FAI_X2

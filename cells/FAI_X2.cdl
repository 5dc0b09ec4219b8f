* FAI_X2 mirror full adder, inverted outputs, sized for the carry chain
.SUBCKT FAI_X2 A B CI CON SN VDD VSS
* CI device, partners of two fingers each, generate pair; sum CON and parallel CI devices at two thirds
* carry pull-down
MN1 CON CI n_ci VSS sg13_lv_nmos W=1.2u L=0.13u
MN2a n_ci A VSS VSS sg13_lv_nmos W=1.36u L=0.13u
MN2b n_ci A VSS VSS sg13_lv_nmos W=1.36u L=0.13u
MN3a n_ci B VSS VSS sg13_lv_nmos W=1.36u L=0.13u
MN3b n_ci B VSS VSS sg13_lv_nmos W=1.36u L=0.13u
MN4 CON A n_ab VSS sg13_lv_nmos W=1.2u L=0.13u
MN5 n_ab B VSS VSS sg13_lv_nmos W=1.2u L=0.13u
* carry pull-up
MP1 CON CI p_ci VDD sg13_lv_pmos W=1.6u L=0.13u
MP2a p_ci A VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP2b p_ci A VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP3a p_ci B VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP3b p_ci B VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP4 CON A p_ab VDD sg13_lv_pmos W=1.44u L=0.13u
MP5 p_ab B VDD VDD sg13_lv_pmos W=1.44u L=0.13u
* sum pull-down
MN6 SN CON n_con VSS sg13_lv_nmos W=0.5u L=0.13u
MN7 n_con A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN8 n_con B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN9 n_con CI VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MN10 SN A n_sum_a VSS sg13_lv_nmos W=0.74u L=0.13u
MN11 n_sum_a B n_sum_ab VSS sg13_lv_nmos W=0.74u L=0.13u
MN12 n_sum_ab CI VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* sum pull-up
MP6 SN CON p_con VDD sg13_lv_pmos W=0.75u L=0.13u
MP7 p_con A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP8 p_con B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP9 p_con CI VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MP10 SN A p_sum_a VDD sg13_lv_pmos W=1.12u L=0.13u
MP11 p_sum_a B p_sum_ab VDD sg13_lv_pmos W=1.12u L=0.13u
MP12 p_sum_ab CI VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS FAI_X2

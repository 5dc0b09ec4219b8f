* EINV_X4 tri-state inverter, ZN = !A while EN is high, floating while EN is low
.SUBCKT EINV_X4 A EN ZN VDD VSS
* enable inverter
MN0 ENB EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 ENB EN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* six stacks a side, enable device on the rail, data device on ZN
MN1 NS1 EN VSS VSS sg13_lv_nmos W=0.99u L=0.13u
MN2 ZN A NS1 VSS sg13_lv_nmos W=0.99u L=0.13u
MN3 NS2 EN VSS VSS sg13_lv_nmos W=0.99u L=0.13u
MN4 ZN A NS2 VSS sg13_lv_nmos W=0.99u L=0.13u
MN5 NS3 EN VSS VSS sg13_lv_nmos W=0.99u L=0.13u
MN6 ZN A NS3 VSS sg13_lv_nmos W=0.99u L=0.13u
MN7 NS4 EN VSS VSS sg13_lv_nmos W=0.99u L=0.13u
MN8 ZN A NS4 VSS sg13_lv_nmos W=0.99u L=0.13u
MN9 NS5 EN VSS VSS sg13_lv_nmos W=0.99u L=0.13u
MN10 ZN A NS5 VSS sg13_lv_nmos W=0.99u L=0.13u
MN11 NS6 EN VSS VSS sg13_lv_nmos W=0.99u L=0.13u
MN12 ZN A NS6 VSS sg13_lv_nmos W=0.99u L=0.13u
MP1 PS1 ENB VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP2 ZN A PS1 VDD sg13_lv_pmos W=1.50u L=0.13u
MP3 PS2 ENB VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP4 ZN A PS2 VDD sg13_lv_pmos W=1.50u L=0.13u
MP5 PS3 ENB VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP6 ZN A PS3 VDD sg13_lv_pmos W=1.50u L=0.13u
MP7 PS4 ENB VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP8 ZN A PS4 VDD sg13_lv_pmos W=1.50u L=0.13u
MP9 PS5 ENB VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP10 ZN A PS5 VDD sg13_lv_pmos W=1.50u L=0.13u
MP11 PS6 ENB VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP12 ZN A PS6 VDD sg13_lv_pmos W=1.50u L=0.13u
.ENDS EINV_X4

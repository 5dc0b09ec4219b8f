* FA_X2, extracted by Magic
.subckt FA_X2 A B CI CO S VDD VSS
XM0 CON__1 CI a_52_88_ VSS sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.204p ps=2.78u pd=1.54u pre_layout=0
XM1 VSS A a_52_88_ VSS sg13_lv_nmos w=1.2u l=0.13u as=0.204p ad=0.204p ps=1.54u pd=1.54u pre_layout=0
XM2 a_52_88_ B VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.204p ad=0.204p ps=1.54u pd=1.54u pre_layout=0
XM3 a_154_88_ A CON VSS sg13_lv_nmos w=1.2u l=0.13u as=0.204p ad=0.204p ps=1.54u pd=1.54u pre_layout=0
XM4 VSS B a_154_88_ VSS sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.204p ps=2.78u pd=1.54u pre_layout=0
XM5 CON__1 CI a_52_320_ VDD sg13_lv_pmos w=1.6u l=0.13u as=0.304p ad=0.272p ps=3.58u pd=1.94u pre_layout=0
XM6 a_52_320_ A VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.272p ad=0.272p ps=1.94u pd=1.94u pre_layout=0
XM7 VDD B a_52_320_ VDD sg13_lv_pmos w=1.6u l=0.13u as=0.272p ad=0.272p ps=1.94u pd=1.94u pre_layout=0
XM8 CON A a_154_320_ VDD sg13_lv_pmos w=1.6u l=0.13u as=0.272p ad=0.272p ps=1.94u pd=1.94u pre_layout=0
XM9 a_154_320_ B VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.304p ad=0.272p ps=3.58u pd=1.94u pre_layout=0
M10 SN CON a_256_88_ VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
M11 a_256_88_ A VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
M12 VSS B a_256_88_ VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
M13 a_256_88_ CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
M14 SN A a_358_88_ VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
M15 a_358_88_ B a_409_88_ VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
M16 VSS CI a_409_88_ VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
M17 SN CON a_256_320_ VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
M18 a_256_320_ A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
M19 VDD B a_256_320_ VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
M20 a_256_320_ CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
M21 a_358_320_ A SN VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
M22 a_358_320_ B a_409_320_ VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
M23 a_409_320_ CI VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u pre_layout=0
XM24 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
XM25 VSS CON CO VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
XM26 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
XM27 VDD CON CO VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
XM28 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
XM29 VSS SN S VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
XM30 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
XM31 VDD SN S VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
Rw0 CON CON__1 14.2
Cw0 A VSS 1.92e-16
Cw1 B VSS 2.11e-16
Cw2 CI VSS 1.37e-16
Cw3 CON VSS 3.05e-16
Cw4 CON__1 VSS 0.41e-16
Cw5 SN VSS 2.26e-16
Cw6 CO VSS 1.18e-16
Cw7 S VSS 1.09e-16
Cw8 a_52_88_ VSS 0.52e-16
Cw9 VDD VSS 4.8e-16
Cw10 a_700_5_ VSS 0.03e-16
Rfloat0 a_700_5_ 0 1e15
.ends FA_X2

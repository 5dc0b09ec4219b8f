* mux from two clocked inverters: with S low, D1 still switches a branch that hangs on XN
.subckt CMUX D0 D1 S X VDD VSS
X0 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 NS0 SN VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 XN D0 NS0 VSS sg13_lv_nmos w=1u l=0.13u
X4 XN D1 NS1 VSS sg13_lv_nmos w=1u l=0.13u
X5 NS1 S VSS VSS sg13_lv_nmos w=1u l=0.13u
X6 PS0 S VDD VDD sg13_lv_pmos w=1.5u l=0.13u
X7 XN D0 PS0 VDD sg13_lv_pmos w=1.5u l=0.13u
X8 XN D1 PS1 VDD sg13_lv_pmos w=1.5u l=0.13u
X9 PS1 SN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
X10 X XN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X11 X XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 X X_1 0.5
C0 XN VSS 1f
.ends CMUX

* two inverters that share only the rails: B changes no path from A to Y
.subckt TWO A B Y Z VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends TWO

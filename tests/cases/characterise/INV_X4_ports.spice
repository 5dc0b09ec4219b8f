* INV_X4 test netlist whose ports differ from the cell table
.subckt INV_X4 A Z VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV_X4

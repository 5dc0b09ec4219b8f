* EINV_X4 test netlist: tri-state inverter with its own enable inverter
.subckt EINV_X4 A EN ZN VDD VSS
X0 enb EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 enb EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 n_a A VSS VSS sg13_lv_nmos w=2.96u l=0.13u
X3 ZN EN n_a VSS sg13_lv_nmos w=2.96u l=0.13u
X4 p_a A VDD VDD sg13_lv_pmos w=4.48u l=0.13u
X5 ZN enb p_a VDD sg13_lv_pmos w=4.48u l=0.13u
C0 ZN VSS 2f
C1 A VSS 1f
.ends EINV_X4

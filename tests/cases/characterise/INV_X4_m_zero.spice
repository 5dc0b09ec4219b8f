* INV_X4 in the form that signoff extract writes, with m=0 on its NMOS
.subckt INV_X4 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.5624p pd=4.48u as=0.5624p ps=4.48u w=2.96u l=0.13u pre_layout=0 m=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.8512p pd=6u as=0.8512p ps=6u w=4.48u l=0.13u pre_layout=0
Cw0 A VDD 4.1e-16
Cw1 A VSS 5.7e-16
Cw2 A Y 2.15e-16
.ends INV_X4

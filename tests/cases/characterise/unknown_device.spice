* a cell with a subcircuit that is no kit transistor
.subckt INV_X4 A Y VDD VSS
X0 Y A VSS VSS mystery_device
.ends INV_X4

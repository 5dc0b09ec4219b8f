* FILL2: no devices
.SUBCKT FILL2 VDD VSS
.ENDS FILL2

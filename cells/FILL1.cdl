* FILL1: no devices
.SUBCKT FILL1 VDD VSS
.ENDS FILL1

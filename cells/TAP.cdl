* TAP: no devices
.SUBCKT TAP VDD VSS
.ENDS TAP

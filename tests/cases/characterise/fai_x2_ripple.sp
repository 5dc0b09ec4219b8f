* three FAI_X2 in an alternating ripple, each carry with the stated wire allowance, written apart from the characteriser
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 25
.include "$netlist"
vdd vdd 0 1.2
vss vss 0 0
vhigh high 0 1.2
vlow low 0 0
vci ci0 0 pwl(0 0 50p 0 $rise_end 1.2 3n 1.2 $fall_end 0)

* bit 0 in the propagate state, bit 1 with A and B inverted, bit 2 as bit 0
x0 high low ci0 con0 sn0 vdd vss FAI_X2
x1 low high con0 con1 sn1 vdd vss FAI_X2
x2 high low con1 con2 sn2 vdd vss FAI_X2
cwire0 con0 0 $wire
cwire1 con1 0 $wire
ccon2 con2 0 $last
csn0 sn0 0 $sum_load
csn1 sn1 0 $sum_load
csn2 sn2 0 $sum_load

.option method=gear reltol=1e-4 trtol=0.1
.tran 1p 6n
* CI0 rising drives CON0 low, so SN1 falls
.meas tran sn1_fall_s trig v(ci0) val=0.6 rise=1 targ v(sn1) val=0.6 fall=1
.meas tran sn1_rise_s trig v(ci0) val=0.6 fall=1 targ v(sn1) val=0.6 rise=1
.end

* INV_X4 A to Y at one table point, written apart from the characteriser
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 25
.include "$netlist"
x1 a y vdd vss INV_X4
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 50p 0 $rise_end 1.2 3n 1.2 $fall_end 0)
cy y 0 $load
.option method=gear reltol=1e-4 trtol=0.1
.tran 1p 6n
* A rising drives Y low
.meas tran fall_s trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran rise_s trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.end

* FAI_X2 CI to SN with A high, B low and CON loaded, written apart from the characteriser
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.lib $models/cornerRES.lib res_$resistors
.lib $models/cornerCAP.lib cap_$resistors
.temp $temp
.include "$netlist"
x1 a b ci con sn vdd vss FAI_X2
vdd vdd 0 $vdd
vss vss 0 0
va a 0 $vdd
vb b 0 0
vci ci 0 pwl(0 0 50p 0 $rise_end $vdd 3n $vdd $fall_end 0)
ccon con 0 $con_load
csn sn 0 $load
.option method=gear reltol=1e-4 trtol=0.1
.tran 1p 6n
* CI rising drives CON low and then SN high
.meas tran sn_rise_s trig v(ci) val=$half rise=1 targ v(sn) val=$half rise=1
.meas tran sn_fall_s trig v(ci) val=$half fall=1 targ v(sn) val=$half fall=1
.end

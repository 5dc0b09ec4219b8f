* EINV_X4 EN charge over a rise and a fall with A held, written apart from the characteriser
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 25
.include "$netlist"
x1 a en zn vdd vss EINV_X4
vdd vdd 0 1.2
vss vss 0 0
va a 0 $a_volts
ven en 0 pwl(0 0 50p 0 $rise_end 1.2 2n 1.2 $fall_end 0)
cl zn 0 4f
.option method=gear reltol=1e-4 chgtol=1e-17 trtol=0.1
.tran 1p 4n
.meas tran q_rise integ i(ven) from=40p to=2n
.meas tran q_fall integ i(ven) from=2n to=4n
.end

* INV_X4 supply charge over an input rise and fall, written apart from the characteriser
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 25
.include "$netlist"
x1 a y vdd vss INV_X4
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 50p 0 $rise_end 1.2 2n 1.2 $fall_end 0)
cl y 0 $load
.option method=gear reltol=1e-4 chgtol=1e-17 trtol=0.1
.tran 0.1p 4n
.meas tran q_input_rise integ i(vdd) from=40p to=2n
.meas tran q_input_fall integ i(vdd) from=2n to=4n
.end

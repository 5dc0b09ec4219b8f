* INV_X4 static power with A low and high, written apart from the characteriser
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 25
.include "$netlist"
x1 a y vdd vss INV_X4
vdd vdd 0 1.2
vss vss 0 0
va a 0 0
.control
op
let low_watts = -1.2 * i(vdd)
print low_watts
alter va dc = 1.2
op
let high_supply_watts = -1.2 * i(vdd)
let high_gate_watts = -1.2 * i(va)
let high_watts = high_supply_watts + high_gate_watts
print high_supply_watts high_gate_watts high_watts
.endc
.end

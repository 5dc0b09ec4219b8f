* EINV_X4: time for the driver current to fall to a tenth after EN falls, written apart from the characteriser
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.temp 25
.include "$netlist"
x1 a en zn vdd vss EINV_X4
vdd vdd 0 1.2
vss vss 0 0
va a 0 0
ven en 0 pwl(0 1.2 1n 1.2 $fall_end 0)
* ZN held 10 % below VDD, so the driver feeds a steady current into vhold
vhold zn 0 1.08
.option method=gear reltol=1e-4 chgtol=1e-17 trtol=0.1
.control
tran 0.1p 4n
meas tran held find i(vhold) at=0.9n
let tenth = held / 10
meas tran enable_half when v(en)=0.6 fall=1
meas tran driver_off when i(vhold)=$$&tenth cross=last
let disable_s = driver_off - enable_half
let held_amperes = held
print held_amperes disable_s
.endc
.end

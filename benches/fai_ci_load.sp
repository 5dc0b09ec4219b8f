* dp12t FAI_X2 CI input capacitance in the carry chain
vsupply vdd 0 {vdd}

* drive CI of a propagating FAI_X2 from an ideal ramp, with its CON on the next bit's CI
vci ci 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xdut vdd 0 ci con sn vdd 0 FAI_X2
xnext 0 vdd con con_next sn_next vdd 0 FAI_X2
xsum sum sn vdd 0 sg13g2_inv_1
xsum_next sum_next sn_next vdd 0 sg13g2_inv_1

.control
tran 1p 5n

* integrate the charge that the source gives CI over each edge and its settling, Miller charge included
meas tran ci_charge_rise integ i(vci) from=0.9n to=2.9n
meas tran ci_charge_fall integ i(vci) from=2.9n to=4.9n
let ci_rise_ff = -ci_charge_rise / v(vdd)[0] * 1e15
let ci_fall_ff = ci_charge_fall / v(vdd)[0] * 1e15
print ci_rise_ff ci_fall_ff
.endc
.end

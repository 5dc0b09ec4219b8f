* dp12t 16-bit FAI_X2 ripple, A0 to the last sum
vsupply vdd 0 {vdd}

* launch A0 through a kit inverter from an ideal ramp: A0 rises at 1 ns and falls at 6 ns
vlaunch a0_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 6n 0 6.05n {vdd})
xlaunch a0 a0_in vdd 0 sg13g2_inv_2

* build the ripple: even bits take A, B and the carry true and give CON and SN, odd bits take A and B
* inverted and CON of the bit below and give the true carry and sum. B0 is high and CI0 low, so bit 0
* generates when A0 rises, and every other bit propagates (A high, B low), so the carry runs through
* all 16 bits to the sum of bit 15.
xbit0 a0 vdd 0 carry1 sum_n0 vdd 0 FAI_X2
xbit1 0 vdd carry1 carry2 sum_n1 vdd 0 FAI_X2
xbit2 vdd 0 carry2 carry3 sum_n2 vdd 0 FAI_X2
xbit3 0 vdd carry3 carry4 sum_n3 vdd 0 FAI_X2
xbit4 vdd 0 carry4 carry5 sum_n4 vdd 0 FAI_X2
xbit5 0 vdd carry5 carry6 sum_n5 vdd 0 FAI_X2
xbit6 vdd 0 carry6 carry7 sum_n6 vdd 0 FAI_X2
xbit7 0 vdd carry7 carry8 sum_n7 vdd 0 FAI_X2
xbit8 vdd 0 carry8 carry9 sum_n8 vdd 0 FAI_X2
xbit9 0 vdd carry9 carry10 sum_n9 vdd 0 FAI_X2
xbit10 vdd 0 carry10 carry11 sum_n10 vdd 0 FAI_X2
xbit11 0 vdd carry11 carry12 sum_n11 vdd 0 FAI_X2
xbit12 vdd 0 carry12 carry13 sum_n12 vdd 0 FAI_X2
xbit13 0 vdd carry13 carry14 sum_n13 vdd 0 FAI_X2
xbit14 vdd 0 carry14 carry15 sum_n14 vdd 0 FAI_X2
xbit15 0 vdd carry15 carry16 sum_n15 vdd 0 FAI_X2

* restore S on even bits, and load every sum and the carry out with one inverter input
xrestore0 sum0 sum_n0 vdd 0 sg13g2_inv_1
xload0 sum_load0 sum0 vdd 0 sg13g2_inv_1
xload1 sum_load1 sum_n1 vdd 0 sg13g2_inv_1
xrestore2 sum2 sum_n2 vdd 0 sg13g2_inv_1
xload2 sum_load2 sum2 vdd 0 sg13g2_inv_1
xload3 sum_load3 sum_n3 vdd 0 sg13g2_inv_1
xrestore4 sum4 sum_n4 vdd 0 sg13g2_inv_1
xload4 sum_load4 sum4 vdd 0 sg13g2_inv_1
xload5 sum_load5 sum_n5 vdd 0 sg13g2_inv_1
xrestore6 sum6 sum_n6 vdd 0 sg13g2_inv_1
xload6 sum_load6 sum6 vdd 0 sg13g2_inv_1
xload7 sum_load7 sum_n7 vdd 0 sg13g2_inv_1
xrestore8 sum8 sum_n8 vdd 0 sg13g2_inv_1
xload8 sum_load8 sum8 vdd 0 sg13g2_inv_1
xload9 sum_load9 sum_n9 vdd 0 sg13g2_inv_1
xrestore10 sum10 sum_n10 vdd 0 sg13g2_inv_1
xload10 sum_load10 sum10 vdd 0 sg13g2_inv_1
xload11 sum_load11 sum_n11 vdd 0 sg13g2_inv_1
xrestore12 sum12 sum_n12 vdd 0 sg13g2_inv_1
xload12 sum_load12 sum12 vdd 0 sg13g2_inv_1
xload13 sum_load13 sum_n13 vdd 0 sg13g2_inv_1
xrestore14 sum14 sum_n14 vdd 0 sg13g2_inv_1
xload14 sum_load14 sum14 vdd 0 sg13g2_inv_1
xload15 sum_load15 sum_n15 vdd 0 sg13g2_inv_1
xload_carry carry_load carry16 vdd 0 sg13g2_inv_1

.control
tran 5p 11n
let half = v(vdd)[0] / 2

* measure A0 to the sum of bit 15, whose SN is the true sum; name each delay by the edge of A0
meas tran a0_rise_s15_s trig v(a0) val=$&half td=1n rise=1 targ v(sum_n15) val=$&half td=1n cross=1
meas tran a0_fall_s15_s trig v(a0) val=$&half td=6n fall=1 targ v(sum_n15) val=$&half td=6n cross=1
* measure A0 to the carry out
meas tran a0_rise_co_s trig v(a0) val=$&half td=1n rise=1 targ v(carry16) val=$&half td=1n cross=1
meas tran a0_fall_co_s trig v(a0) val=$&half td=6n fall=1 targ v(carry16) val=$&half td=6n cross=1

* convert to ps and take the worse edge
let a0_rise_s15_ps = a0_rise_s15_s * 1e12
let a0_fall_s15_ps = a0_fall_s15_s * 1e12
let a0_rise_co_ps = a0_rise_co_s * 1e12
let a0_fall_co_ps = a0_fall_co_s * 1e12
let worst_s15_ps = a0_rise_s15_ps gt a0_fall_s15_ps ? a0_rise_s15_ps : a0_fall_s15_ps

print a0_rise_s15_ps a0_fall_s15_ps a0_rise_co_ps a0_fall_co_ps worst_s15_ps
.endc
.end

* dp12t FAI_X2 ripple against the kit's a21oi and o21ai ripple
vsupply vdd 0 {vdd}

* build the FAI_X2 chain with every bit propagating (A and B differ) and odd bits taking A and B inverted;
* launch it through an odd bit in front of bit 0, and end it on a bit 8 as the load of carry 8
xfai_driver 0 vdd fai_launch carry0 fai_driver_sum_n vdd 0 FAI_X2
xfai_bit0 vdd 0 carry0 carry1 fai_sum_n0 vdd 0 FAI_X2
xfai_bit1 0 vdd carry1 carry2 fai_sum_n1 vdd 0 FAI_X2
xfai_bit2 vdd 0 carry2 carry3 fai_sum_n2 vdd 0 FAI_X2
xfai_bit3 0 vdd carry3 carry4 fai_sum_n3 vdd 0 FAI_X2
xfai_bit4 vdd 0 carry4 carry5 fai_sum_n4 vdd 0 FAI_X2
xfai_bit5 0 vdd carry5 carry6 fai_sum_n5 vdd 0 FAI_X2
xfai_bit6 vdd 0 carry6 carry7 fai_sum_n6 vdd 0 FAI_X2
xfai_bit7 0 vdd carry7 carry8 fai_sum_n7 vdd 0 FAI_X2
xfai_load vdd 0 carry8 fai_load_carry fai_load_sum_n vdd 0 FAI_X2

* load every SN with one inverter input, as the inverter that restores S on even bits
xfai_sum_driver fai_driver_sum fai_driver_sum_n vdd 0 sg13g2_inv_1
xfai_sum0 fai_sum0 fai_sum_n0 vdd 0 sg13g2_inv_1
xfai_sum1 fai_sum1 fai_sum_n1 vdd 0 sg13g2_inv_1
xfai_sum2 fai_sum2 fai_sum_n2 vdd 0 sg13g2_inv_1
xfai_sum3 fai_sum3 fai_sum_n3 vdd 0 sg13g2_inv_1
xfai_sum4 fai_sum4 fai_sum_n4 vdd 0 sg13g2_inv_1
xfai_sum5 fai_sum5 fai_sum_n5 vdd 0 sg13g2_inv_1
xfai_sum6 fai_sum6 fai_sum_n6 vdd 0 sg13g2_inv_1
xfai_sum7 fai_sum7 fai_sum_n7 vdd 0 sg13g2_inv_1
xfai_sum_load fai_load_sum fai_load_sum_n vdd 0 sg13g2_inv_1

* build the kit chain from a21oi_1 on even bits (A1 = carry, A2 = p, B1 = g) and o21ai_1 on odd bits
* (A1 = !p, A2 = carry, B1 = !g), with p = 1 and g = 0; launch it through an o21ai_1 as an odd bit,
* and end it on an a21oi_1 as bit 8
* The carry takes the input next to the output in both stacks (a21oi_1 A1, o21ai_1 A2), the kit's
* fastest choice at tt with 103.4 ps a bit, mean of rise and fall. The carry on a21oi_1 A2 gave 105.2 ps
* with o21ai_1 A2 and 108.2 ps with o21ai_1 A1, and on a21oi_1 A1 with o21ai_1 A1 it gave 106.4 ps.
xkit_driver kit_carry0 0 kit_launch vdd vdd 0 sg13g2_o21ai_1
xkit_bit0 kit_carry1 kit_carry0 vdd 0 vdd 0 sg13g2_a21oi_1
xkit_bit1 kit_carry2 0 kit_carry1 vdd vdd 0 sg13g2_o21ai_1
xkit_bit2 kit_carry3 kit_carry2 vdd 0 vdd 0 sg13g2_a21oi_1
xkit_bit3 kit_carry4 0 kit_carry3 vdd vdd 0 sg13g2_o21ai_1
xkit_bit4 kit_carry5 kit_carry4 vdd 0 vdd 0 sg13g2_a21oi_1
xkit_bit5 kit_carry6 0 kit_carry5 vdd vdd 0 sg13g2_o21ai_1
xkit_bit6 kit_carry7 kit_carry6 vdd 0 vdd 0 sg13g2_a21oi_1
xkit_bit7 kit_carry8 0 kit_carry7 vdd vdd 0 sg13g2_o21ai_1
xkit_load kit_load_carry kit_carry8 vdd 0 vdd 0 sg13g2_a21oi_1

* load every kit carry with one xor2_1 input, as the sum would (B = p on even bits, !p on odd bits)
xkit_xor0 kit_sum0 kit_carry0 vdd vdd 0 sg13g2_xor2_1
xkit_xor1 kit_sum1 kit_carry1 0 vdd 0 sg13g2_xor2_1
xkit_xor2 kit_sum2 kit_carry2 vdd vdd 0 sg13g2_xor2_1
xkit_xor3 kit_sum3 kit_carry3 0 vdd 0 sg13g2_xor2_1
xkit_xor4 kit_sum4 kit_carry4 vdd vdd 0 sg13g2_xor2_1
xkit_xor5 kit_sum5 kit_carry5 0 vdd 0 sg13g2_xor2_1
xkit_xor6 kit_sum6 kit_carry6 vdd vdd 0 sg13g2_xor2_1
xkit_xor7 kit_sum7 kit_carry7 0 vdd 0 sg13g2_xor2_1
xkit_xor8 kit_sum8 kit_carry8 vdd vdd 0 sg13g2_xor2_1

* load every sum with one inverter input, as on the FAI_X2 chain
xkit_sum0 kit_sum_n0 kit_sum0 vdd 0 sg13g2_inv_1
xkit_sum1 kit_sum_n1 kit_sum1 vdd 0 sg13g2_inv_1
xkit_sum2 kit_sum_n2 kit_sum2 vdd 0 sg13g2_inv_1
xkit_sum3 kit_sum_n3 kit_sum3 vdd 0 sg13g2_inv_1
xkit_sum4 kit_sum_n4 kit_sum4 vdd 0 sg13g2_inv_1
xkit_sum5 kit_sum_n5 kit_sum5 vdd 0 sg13g2_inv_1
xkit_sum6 kit_sum_n6 kit_sum6 vdd 0 sg13g2_inv_1
xkit_sum7 kit_sum_n7 kit_sum7 vdd 0 sg13g2_inv_1
xkit_sum8 kit_sum_n8 kit_sum8 vdd 0 sg13g2_inv_1

* launch both chains from the same ramp: carry 0 rises at 1 ns and falls at 7 ns, since each driver inverts
vlaunch_fai fai_launch 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 7n 0 7.05n {vdd})
vlaunch_kit kit_launch 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 7n 0 7.05n {vdd})

.control
tran 5p 13n
let half = v(vdd)[0] / 2

* measure carry at bit 2 to carry at bit 6, for rising and falling carry 0
meas tran dp12t_rise_span_s trig v(carry2) val=$&half td=1n rise=1 targ v(carry6) val=$&half td=1n rise=1
meas tran dp12t_fall_span_s trig v(carry2) val=$&half td=7n fall=1 targ v(carry6) val=$&half td=7n fall=1
meas tran kit_rise_span_s trig v(kit_carry2) val=$&half td=1n rise=1 targ v(kit_carry6) val=$&half td=1n rise=1
meas tran kit_fall_span_s trig v(kit_carry2) val=$&half td=7n fall=1 targ v(kit_carry6) val=$&half td=7n fall=1

* measure CI to SN of bit 4, an even bit whose SN follows its carry while A and B differ
meas tran ci_sn_rise_s trig v(carry4) val=$&half td=1n rise=1 targ v(fai_sum_n4) val=$&half td=1n rise=1
meas tran ci_sn_fall_s trig v(carry4) val=$&half td=7n fall=1 targ v(fai_sum_n4) val=$&half td=7n fall=1

* convert to ps, over four bits
let dp12t_rise_span_ps = dp12t_rise_span_s * 1e12
let dp12t_fall_span_ps = dp12t_fall_span_s * 1e12
let kit_rise_span_ps = kit_rise_span_s * 1e12
let kit_fall_span_ps = kit_fall_span_s * 1e12
let dp12t_rise_ps = dp12t_rise_span_ps / 4
let dp12t_fall_ps = dp12t_fall_span_ps / 4
let kit_rise_ps = kit_rise_span_ps / 4
let kit_fall_ps = kit_fall_span_ps / 4
let ci_sn_rise_ps = ci_sn_rise_s * 1e12
let ci_sn_fall_ps = ci_sn_fall_s * 1e12

* average the two edges and compare
let dp12t_bit_ps = (dp12t_rise_ps + dp12t_fall_ps) / 2
let kit_bit_ps = (kit_rise_ps + kit_fall_ps) / 2
let ratio = dp12t_bit_ps / kit_bit_ps

print dp12t_rise_span_ps dp12t_fall_span_ps kit_rise_span_ps kit_fall_span_ps
print dp12t_rise_ps dp12t_fall_ps kit_rise_ps kit_fall_ps
print dp12t_bit_ps kit_bit_ps ratio
print ci_sn_rise_ps ci_sn_fall_ps
.endc
.end

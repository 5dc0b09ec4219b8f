* dp12t FAI_X2 carry input against A and B
vsupply vdd 0 {vdd}

* buffer A and B through an FAI_X2 each, whose CON is the inverse of A = B
xbuffer_a a_in a_in 0 a a_buffer_sn vdd 0 FAI_X2
xbuffer_b b_in b_in 0 b b_buffer_sn vdd 0 FAI_X2
cbuffer_a a_buffer_sn 0 6f
cbuffer_b b_buffer_sn 0 6f

* place bits 0 to 2 of an alternating chain and measure bit 1. Bit 1 is an odd bit, so its A and B
* stand for the inverted operands and its CI is CON of bit 0. Bit 2 is held in the propagate state.
xbit0 ci_in ci_in 0 ci sn0 vdd 0 FAI_X2
xdut a b ci con sn vdd 0 FAI_X2
xbit2 vdd 0 con con2 sn2 vdd 0 FAI_X2
csn0 sn0 0 6f
csn sn 0 6f
csn2 sn2 0 6f
ccon2 con2 0 6f

* Pad A and CI so that the three drivers switch the measured cell's inputs at close to one slew, which
* the printed slews show. The pins load their drivers unequally (A 17.3 fF, B 17.0 fF, CI 9.3 fF in the
* tt Liberty, averaged over every side state), and A is the lighter load on the rise and the heavier on
* the fall of the edges measured here, so no pad evens out both. These pads keep each slew within 6 % of
* the slowest on its edge at tt, and the same pads serve at ss.
cpad_a a 0 0.3f
cpad_ci ci 0 9.0f

* step A B CI at the middle cell every 2 ns through these vectors (the sources are their inverses):
*  0 100,  1 101,  2 100,  3 000,  4 010,  5 011,  6 010,  7 110,  8 010,  9 000
* 10 001, 11 101, 12 001, 13 011, 14 001, 15 000, 16 100, 17 110, 18 100
va a_in 0 pwl(0 0 6n 0 6.05n {vdd} 14n {vdd} 14.05n 0 16n 0 16.05n {vdd}
+ 22n {vdd} 22.05n 0 24n 0 24.05n {vdd} 32n {vdd} 32.05n 0)
vb b_in 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 18n 0 18.05n {vdd} 26n {vdd} 26.05n 0 28n 0 28.05n {vdd}
+ 34n {vdd} 34.05n 0 36n 0 36.05n {vdd})
vci ci_in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 10n {vdd} 10.05n 0 12n 0 12.05n {vdd}
+ 20n {vdd} 20.05n 0 30n 0 30.05n {vdd})

.control
tran 5p 38n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8

* measure the 20-80 % transition of each input at the middle cell, first edge of its window
meas tran ci_slew_rise_s trig v(ci) val=$&low td=2n rise=1 targ v(ci) val=$&high td=2n rise=1
meas tran ci_slew_fall_s trig v(ci) val=$&high td=4n fall=1 targ v(ci) val=$&low td=4n fall=1
meas tran a_slew_rise_s trig v(a) val=$&low td=14n rise=1 targ v(a) val=$&high td=14n rise=1
meas tran a_slew_fall_s trig v(a) val=$&high td=16n fall=1 targ v(a) val=$&low td=16n fall=1
meas tran b_slew_rise_s trig v(b) val=$&low td=26n rise=1 targ v(b) val=$&high td=26n rise=1
meas tran b_slew_fall_s trig v(b) val=$&high td=28n fall=1 targ v(b) val=$&low td=28n fall=1

* measure CI to CON, side states A B = 10 and 01; rise and fall name the edge of CON
meas tran ci_fall_ab10_s trig v(ci) val=$&half td=2n rise=1 targ v(con) val=$&half td=2n fall=1
meas tran ci_rise_ab10_s trig v(ci) val=$&half td=4n fall=1 targ v(con) val=$&half td=4n rise=1
meas tran ci_fall_ab01_s trig v(ci) val=$&half td=10n rise=1 targ v(con) val=$&half td=10n fall=1
meas tran ci_rise_ab01_s trig v(ci) val=$&half td=12n fall=1 targ v(con) val=$&half td=12n rise=1

* measure A to CON, side states B CI = 10 and 01
meas tran a_fall_bc10_s trig v(a) val=$&half td=14n rise=1 targ v(con) val=$&half td=14n fall=1
meas tran a_rise_bc10_s trig v(a) val=$&half td=16n fall=1 targ v(con) val=$&half td=16n rise=1
meas tran a_fall_bc01_s trig v(a) val=$&half td=22n rise=1 targ v(con) val=$&half td=22n fall=1
meas tran a_rise_bc01_s trig v(a) val=$&half td=24n fall=1 targ v(con) val=$&half td=24n rise=1

* measure B to CON, side states A CI = 01 and 10
meas tran b_fall_ac01_s trig v(b) val=$&half td=26n rise=1 targ v(con) val=$&half td=26n fall=1
meas tran b_rise_ac01_s trig v(b) val=$&half td=28n fall=1 targ v(con) val=$&half td=28n rise=1
meas tran b_fall_ac10_s trig v(b) val=$&half td=34n rise=1 targ v(con) val=$&half td=34n fall=1
meas tran b_rise_ac10_s trig v(b) val=$&half td=36n fall=1 targ v(con) val=$&half td=36n rise=1

* convert to ps
let ci_slew_rise_ps = ci_slew_rise_s * 1e12
let ci_slew_fall_ps = ci_slew_fall_s * 1e12
let a_slew_rise_ps = a_slew_rise_s * 1e12
let a_slew_fall_ps = a_slew_fall_s * 1e12
let b_slew_rise_ps = b_slew_rise_s * 1e12
let b_slew_fall_ps = b_slew_fall_s * 1e12
let ci_rise_ab10_ps = ci_rise_ab10_s * 1e12
let ci_fall_ab10_ps = ci_fall_ab10_s * 1e12
let ci_rise_ab01_ps = ci_rise_ab01_s * 1e12
let ci_fall_ab01_ps = ci_fall_ab01_s * 1e12
let a_rise_bc10_ps = a_rise_bc10_s * 1e12
let a_fall_bc10_ps = a_fall_bc10_s * 1e12
let a_rise_bc01_ps = a_rise_bc01_s * 1e12
let a_fall_bc01_ps = a_fall_bc01_s * 1e12
let b_rise_ac01_ps = b_rise_ac01_s * 1e12
let b_fall_ac01_ps = b_fall_ac01_s * 1e12
let b_rise_ac10_ps = b_rise_ac10_s * 1e12
let b_fall_ac10_ps = b_fall_ac10_s * 1e12

* take each arc at its slowest side state
let ci_rise_ps = ci_rise_ab10_ps gt ci_rise_ab01_ps ? ci_rise_ab10_ps : ci_rise_ab01_ps
let ci_fall_ps = ci_fall_ab10_ps gt ci_fall_ab01_ps ? ci_fall_ab10_ps : ci_fall_ab01_ps
let a_rise_ps = a_rise_bc10_ps gt a_rise_bc01_ps ? a_rise_bc10_ps : a_rise_bc01_ps
let a_fall_ps = a_fall_bc10_ps gt a_fall_bc01_ps ? a_fall_bc10_ps : a_fall_bc01_ps
let b_rise_ps = b_rise_ac01_ps gt b_rise_ac10_ps ? b_rise_ac01_ps : b_rise_ac10_ps
let b_fall_ps = b_fall_ac01_ps gt b_fall_ac10_ps ? b_fall_ac01_ps : b_fall_ac10_ps

* compare CI with the faster of A and B
let ab_rise_ps = a_rise_ps lt b_rise_ps ? a_rise_ps : b_rise_ps
let ab_fall_ps = a_fall_ps lt b_fall_ps ? a_fall_ps : b_fall_ps
let ci_ratio_rise = ci_rise_ps / ab_rise_ps
let ci_ratio_fall = ci_fall_ps / ab_fall_ps

print ci_slew_rise_ps a_slew_rise_ps b_slew_rise_ps ci_slew_fall_ps a_slew_fall_ps b_slew_fall_ps
print ci_rise_ab10_ps ci_rise_ab01_ps ci_fall_ab10_ps ci_fall_ab01_ps
print a_rise_bc10_ps a_rise_bc01_ps a_fall_bc10_ps a_fall_bc01_ps
print b_rise_ac01_ps b_rise_ac10_ps b_fall_ac01_ps b_fall_ac10_ps
print ci_rise_ps ci_fall_ps a_rise_ps a_fall_ps b_rise_ps b_fall_ps ab_rise_ps ab_fall_ps
print ci_ratio_rise ci_ratio_fall
.endc
.end

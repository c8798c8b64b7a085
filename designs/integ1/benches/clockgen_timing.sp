* clockgen timing at 20 MHz
.param vdd=1.8
.include clockgen.sp

XCLOCK CK BIT P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen

* drive a 20 MHz clock, and a bit that is high in the first phase 2 and low in the second
VCK CK 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 pulse(0 {vdd} 15n 0.1n 0.1n 49.9n 100n)

.control
set num_threads=1

* hold the step at 2 ps, because the input bridge sees the clock's crossing only at the next time point
tran 2p 110n 0 2p
let half = vecmax(v(CK)) / 2

* time the edges of the second period
meas tran p1d_to_p2 trig v(P1D) val=$&half fall=1 td=50n targ v(P2) val=$&half rise=1 td=50n
meas tran p2d_to_p1 trig v(P2D) val=$&half fall=1 td=50n targ v(P1) val=$&half rise=1 td=50n
meas tran p1d_rise trig v(P1) val=$&half rise=1 td=50n targ v(P1D) val=$&half rise=1 td=50n
meas tran p1d_fall trig v(P1) val=$&half fall=1 td=50n targ v(P1D) val=$&half fall=1 td=50n
meas tran p2d_rise trig v(P2) val=$&half rise=1 td=50n targ v(P2D) val=$&half rise=1 td=50n
meas tran p2d_fall trig v(P2) val=$&half fall=1 td=50n targ v(P2D) val=$&half fall=1 td=50n
meas tran ck_to_p1 trig v(CK) val=$&half rise=1 td=50n targ v(P1) val=$&half rise=1 td=50n
meas tran ck_to_p2 trig v(CK) val=$&half fall=1 td=50n targ v(P2) val=$&half rise=1 td=50n
meas tran p1_length trig v(P1) val=$&half rise=1 td=50n targ v(P1) val=$&half fall=1 td=50n
meas tran p2_length trig v(P2) val=$&half rise=1 td=50n targ v(P2) val=$&half fall=1 td=90n

* integrate DP and DN over the first and the second phase 2
meas tran dp_first integ v(DP) from=28n to=60n
meas tran dn_first integ v(DN) from=28n to=60n
meas tran dp_second integ v(DP) from=78n to=110n
meas tran dn_second integ v(DN) from=78n to=110n

* A complement that is late by s lifts X + XB off the supply by vdd s / 0.1 ns, so the
* largest lift gives the skew as long as it stays under the 0.1 ns edge.
let lift = vector(6)
let lift[0] = vecmax(abs(v(P1) + v(P1B) - 2 * half))
let lift[1] = vecmax(abs(v(P1D) + v(P1DB) - 2 * half))
let lift[2] = vecmax(abs(v(P2) + v(P2B) - 2 * half))
let lift[3] = vecmax(abs(v(P2D) + v(P2DB) - 2 * half))
let lift[4] = vecmax(abs(v(DP) + v(DPB) - 2 * half))
let lift[5] = vecmax(abs(v(DN) + v(DNB) - 2 * half))

* print the figures in ns and ps
let p1d_to_p2_ns = p1d_to_p2 * 1e9
let p2d_to_p1_ns = p2d_to_p1 * 1e9
let p1d_rise_delay_ns = p1d_rise * 1e9
let p1d_fall_delay_ns = p1d_fall * 1e9
let p2d_rise_delay_ns = p2d_rise * 1e9
let p2d_fall_delay_ns = p2d_fall * 1e9
let ck_to_p1_ns = ck_to_p1 * 1e9
let ck_to_p2_ns = ck_to_p2 * 1e9
let p1_length_ns = p1_length * 1e9
let p2_length_ns = p2_length * 1e9
let skew_ps = vecmax(lift) / (2 * half) * 100
let dp_first_ns = dp_first / (2 * half) * 1e9
let dn_first_ns = dn_first / (2 * half) * 1e9
let dp_second_ns = dp_second / (2 * half) * 1e9
let dn_second_ns = dn_second / (2 * half) * 1e9
print p1d_to_p2_ns p2d_to_p1_ns p1d_rise_delay_ns p1d_fall_delay_ns p2d_rise_delay_ns p2d_fall_delay_ns
print ck_to_p1_ns ck_to_p2_ns p1_length_ns p2_length_ns skew_ps
print dp_first_ns dn_first_ns dp_second_ns dn_second_ns
.endc
.end

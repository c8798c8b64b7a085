* sequencer timing at 20 MHz
.param vdd=1.8
.include clockgen.sp
.include sequencer.sp

XCLOCK CK BIT P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen
XSEQ REQ P1 IBON EN ENB PRE HOLD HOLDB sequencer

* drive a 20 MHz clock, and a request that rises at 30 ns and falls at 600 ns
VCK CK 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 0
VREQ REQ 0 pwl(0 0 29.95n 0 30.05n {vdd} 599.95n {vdd} 600.05n 0)

.control
set num_threads=1

* hold the step at 2 ps, because the input bridges see a crossing only at the next time point
tran 2p 700n 0 2p
let half = vecmax(v(CK)) / 2

* time the wake-up from the rising request
meas tran wake_ibon trig v(REQ) val=$&half rise=1 targ v(IBON) val=$&half rise=1
meas tran wake_en trig v(REQ) val=$&half rise=1 targ v(EN) val=$&half rise=1
meas tran wake_enb trig v(REQ) val=$&half rise=1 targ v(ENB) val=$&half fall=1
meas tran wake_pre trig v(REQ) val=$&half rise=1 targ v(PRE) val=$&half fall=1
meas tran wake_hold trig v(REQ) val=$&half rise=1 targ v(HOLD) val=$&half fall=1
meas tran wake_holdb trig v(REQ) val=$&half rise=1 targ v(HOLDB) val=$&half rise=1

* time the power-down from the falling request
meas tran down_hold trig v(REQ) val=$&half fall=1 targ v(HOLD) val=$&half rise=1
meas tran down_holdb trig v(REQ) val=$&half fall=1 targ v(HOLDB) val=$&half fall=1
meas tran down_pre trig v(REQ) val=$&half fall=1 targ v(PRE) val=$&half rise=1
meas tran down_en trig v(REQ) val=$&half fall=1 targ v(EN) val=$&half fall=1
meas tran down_enb trig v(REQ) val=$&half fall=1 targ v(ENB) val=$&half rise=1
meas tran down_ibon trig v(REQ) val=$&half fall=1 targ v(IBON) val=$&half fall=1

* find the largest departure from the power-down levels before the request
meas tran ibon_rest max v(IBON) from=0 to=29n
meas tran en_rest max v(EN) from=0 to=29n
meas tran enb_rest min v(ENB) from=0 to=29n
meas tran pre_rest min v(PRE) from=0 to=29n
meas tran hold_rest min v(HOLD) from=0 to=29n
meas tran holdb_rest max v(HOLDB) from=0 to=29n

* print the delays in ns and the power-down levels in V
let wake_ibon_ns = wake_ibon * 1e9
let wake_en_ns = wake_en * 1e9
let wake_enb_ns = wake_enb * 1e9
let wake_pre_ns = wake_pre * 1e9
let wake_hold_ns = wake_hold * 1e9
let wake_holdb_ns = wake_holdb * 1e9
let down_hold_ns = down_hold * 1e9
let down_holdb_ns = down_holdb * 1e9
let down_pre_ns = down_pre * 1e9
let down_en_ns = down_en * 1e9
let down_enb_ns = down_enb * 1e9
let down_ibon_ns = down_ibon * 1e9
let ibon_start_v = v(IBON)[0]
let en_start_v = v(EN)[0]
let enb_start_v = v(ENB)[0]
let pre_start_v = v(PRE)[0]
let hold_start_v = v(HOLD)[0]
let holdb_start_v = v(HOLDB)[0]
let rest_error_v = max(max(max(ibon_rest, en_rest), holdb_rest), 2 * half - min(min(enb_rest, pre_rest), hold_rest))
print wake_ibon_ns wake_en_ns wake_enb_ns wake_pre_ns wake_hold_ns wake_holdb_ns
print down_hold_ns down_holdb_ns down_pre_ns down_en_ns down_enb_ns down_ibon_ns
print ibon_start_v en_start_v enb_start_v pre_start_v hold_start_v holdb_start_v rest_error_v
.endc
.end

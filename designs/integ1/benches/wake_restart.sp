* integ1 wake-up after a short power-down, with an input in range
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/integ1/integ1.spice
.include clockgen.sp
.include sequencer.sp
.param vcm={vdd/2}

* supplies and references; a differential input of 0.4 V
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
VREFP VREFP 0 {vcm+0.5}
VREFN VREFN 0 {vcm-0.5}
VINP INP 0 {vcm+0.2}
VINN INN 0 {vcm-0.2}

* The block starts biased: REQ is high from the operating point, so the sequencer releases PRE
* at the first phase 1 and HOLD at the second. REQ falls 5 ns into the fourth period and rises
* again at t_req. Phase 1 rises at 6.1 ns, then at 51.6 ns and every 50 ns after, and the
* sequencer releases PRE at the first phase 1 that comes 160 ns or more after t_req: t_req =
* 305.6 ns releases it 196.0 ns after the request (a power-down of 150.6 ns), and 341.9 ns
* releases it 209.7 ns after it, the latest (186.9 ns).
.param t_fall=155n t_req=305.6n
VREQ REQ 0 PWL(0 {vdd} {t_fall} {vdd} {t_fall+0.1n} 0 {t_req} 0 {t_req+0.1n} {vdd})
BIBIAS VDD IBIAS I = 10u * v(IBON) / {vdd}
XSEQ REQ P1 IBON EN ENB PRE HOLD HOLDB sequencer t_bias=160n t_release=40n

* Clocks stopped low in the operating point and running from 5 ns. BIT takes the bits of a
* first-order loop on the input, 0.4 of the references' span: 0 1 1 1 0 1 1 0 1 1 from the first
* period, repeated every ten periods, each set 5 ns into its period and held through phase 2;
* 1 selects DP in phase 2.
VCK CK 0 PULSE(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 PWL(0 0 55n 0 55.1n {vdd} 205n {vdd} 205.1n 0 255n 0 255.1n {vdd} 355n {vdd} 355.1n 0
+ 405n 0 405.1n {vdd} 505n {vdd} 505.1n 0 555n 0 555.1n {vdd} 705n {vdd} 705.1n 0 755n 0 755.1n {vdd}
+ 855n {vdd} 855.1n 0 905n 0 905.1n {vdd})
VRUN RUN 0 PWL(0 0 5n 0 5.1n {vdd})
XCLK CK BIT RUN P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen_run

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

XDUT VDD 0 IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2 integ1

.control
tran 0.5n 1000n

* write the common modes, the supply current and the phases for the post script
let ocm = (v(outp) + v(outn)) / 2
let scm = (v(sump) + v(sumn)) / 2
let idd = -i(vdd)
let req = v(req)
let p1 = v(p1)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata wake.txt ocm scm idd req p1 p2
.endc
.end

* integ1 wake-up from the steady power-down state
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/integ1/integ1.spice
.include clockgen.sp
.include sequencer.sp
.param vcm={vdd/2}

* supplies and references, zero input
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
VREFP VREFP 0 {vcm+0.5}
VREFN VREFN 0 {vcm-0.5}
VINP INP 0 {vcm}
VINN INN 0 {vcm}

* the request at t_req, 25 ns unless a run places it elsewhere against phase 1, which rises at 6.1 ns
* once the clock runs, then at 51.6 ns and every 50 ns after; IBIAS stays off until the request
.param t_req=25n
VREQ REQ 0 PWL(0 0 {t_req} 0 {t_req+0.1n} {vdd})
BIBIAS VDD IBIAS I = 10u * v(IBON) / {vdd}
XSEQ REQ P1 IBON EN ENB PRE HOLD HOLDB sequencer t_bias=160n t_release=40n

* clocks stopped low in the operating point and running from 5 ns; the bit toggles every period
VCK CK 0 PULSE(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 PULSE(0 {vdd} 5n 0.1n 0.1n 49.9n 100n)
VRUN RUN 0 PWL(0 0 5n 0 5.1n {vdd})
XCLK CK BIT RUN P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen_run

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

XDUT VDD 0 IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2 integ1

* summing nodes displaced, so that only the block's own hold can bring them to VCM
.ic v(sump)={vcm-0.5} v(sumn)={vcm-0.5}

.control
tran 0.5n 800n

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

* integ1 power-down current
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/integ1/integ1.spice
.include clockgen.sp
.include sequencer.sp
.param vcm={vdd/2}

* supplies and references, inputs at VCM
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
VREFP VREFP 0 {vcm+0.5}
VREFN VREFN 0 {vcm-0.5}
VINP INP 0 {vcm}
VINN INN 0 {vcm}

* no request: the sequencer keeps IBIAS off and the block in power-down
VREQ REQ 0 0
BIBIAS VDD IBIAS I = 10u * v(IBON) / {vdd}
XSEQ REQ P1 IBON EN ENB PRE HOLD HOLDB sequencer t_bias=160n t_release=40n

* clocks stopped low
VCK CK 0 PULSE(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 0
VRUN RUN 0 0
XCLK CK BIT RUN P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen_run

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

XDUT VDD 0 IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2 integ1

.control
tran 1n 200n

* mean current from VDD, which also feeds IBIAS
meas tran ivdd avg i(vdd) from=100n to=200n
let ipd_ua = -ivdd * 1e6
print ipd_ua
.endc
.end

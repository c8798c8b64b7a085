* integ1 supply current in normal operation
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

* requested at 10 ns; IBIAS follows the sequencer
VREQ REQ 0 PWL(0 0 10n 0 10.1n {vdd})
BIBIAS VDD IBIAS I = 10u * v(IBON) / {vdd}
XSEQ REQ P1 IBON EN ENB PRE HOLD HOLDB sequencer t_bias=160n t_release=40n

* 20 MHz clock; the bit toggles every period, so that the DAC switches and the output stays near zero
VCK CK 0 PULSE(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 PULSE(0 {vdd} 5n 0.1n 0.1n 49.9n 100n)
VRUN RUN 0 {vdd}
XCLK CK BIT RUN P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen_run

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

XDUT VDD 0 IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2 integ1

.control
tran 0.5n 750n

* mean current from VDD, which also feeds IBIAS, over 8 periods once released
meas tran ivdd avg i(vdd) from=350n to=750n
let idd_ma = -ivdd * 1e3
print idd_ma
.endc
.end

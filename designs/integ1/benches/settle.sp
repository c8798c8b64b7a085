* integ1 settling of a 0.8 V differential step
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/integ1/integ1.spice
.include clockgen.sp
.param vcm={vdd/2}

* supplies, bias and references; the references sit on the far side of the input
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
IBIAS VDD IBIAS 10u
VREFP VREFP 0 {vcm-0.8}
VREFN VREFN 0 {vcm+0.8}
VINP INP 0 {vcm+0.8}
VINN INN 0 {vcm-0.8}

* enabled, released from precharge and hold at 10 ns
VEN EN 0 {vdd}
VENB ENB 0 0
VPRE PRE 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VHOLD HOLD 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VHOLDB HOLDB 0 PWL(0 0 10n 0 10.1n {vdd})

* four 20 MHz periods with the bit low, which integrate nothing, then a sampling phase
* and a 225 ns integration phase with the bit high
VCKRUN CKRUN 0 PULSE(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
BCK CK 0 V = time < 225n ? v(CKRUN) : (time < 450n ? 0 : {vdd})
VBIT BIT 0 PWL(0 0 210n 0 210.1n {vdd})
XCLK CK BIT P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

XDUT VDD 0 IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2 integ1

.control
tran 0.1n 456n

* write the output and the phase for the post script
let vod = v(outp) - v(outn)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vod p2

* peak top plate, and the largest voltage across a switch, from the block's pins
let top_peak_v = max(vecmax(v(topp)), vecmax(v(topn)))
let across = vecmax(abs(v(topp) - v(vcm)))
let across = max(across, vecmax(abs(v(topn) - v(vcm))))
let across = max(across, vecmax(abs(v(topp) - v(sump))))
let across = max(across, vecmax(abs(v(topn) - v(sumn))))
let across = max(across, vecmax(abs(v(inp) - v(botp))))
let across = max(across, vecmax(abs(v(inn) - v(botn))))
let across = max(across, vecmax(abs(v(vrefp) - v(botp))))
let across = max(across, vecmax(abs(v(vrefn) - v(botp))))
let across = max(across, vecmax(abs(v(vrefp) - v(botn))))
let across = max(across, vecmax(abs(v(vrefn) - v(botn))))
let across = max(across, vecmax(abs(v(p1) - v(topp))))
let across = max(across, vecmax(abs(v(p1) - v(topn))))
let across = max(across, vecmax(abs(v(p2) - v(topp))))
let across = max(across, vecmax(abs(v(p2) - v(topn))))
let across = max(across, vecmax(abs(v(vdd) - v(botp))))
let across = max(across, vecmax(abs(v(vdd) - v(botn))))
let across = max(across, top_peak_v)
let switch_peak_v = across
print top_peak_v switch_peak_v
.endc
.end

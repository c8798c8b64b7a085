* integ1 charge transfer from inputs at VCM +/- 0.1 V
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/integ1/integ1.spice
.include clockgen.sp
.param vcm={vdd/2}

* supplies and references; the inputs sit at the weak point of the transmission gates
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
IBIAS VDD IBIAS 10u
VREFP VREFP 0 {vcm+0.5}
VREFN VREFN 0 {vcm-0.5}
VINP INP 0 {vcm+0.1}
VINN INN 0 {vcm-0.1}

* enabled, released from precharge and hold at 10 ns
VEN EN 0 {vdd}
VENB ENB 0 0
VPRE PRE 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VHOLD HOLD 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VHOLDB HOLDB 0 PWL(0 0 10n 0 10.1n {vdd})

* 20 MHz clock; the bit toggles every period, so that the output stays within its swing
VCK CK 0 PULSE(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 PULSE(0 {vdd} 5n 0.1n 0.1n 49.9n 100n)
XCLK CK BIT P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

XDUT VDD 0 IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2 integ1

.control
tran 0.2n 355n

* write output, summing nodes, input, references and phases for the post script
let vod = v(outp) - v(outn)
let vid = v(sump) - v(sumn)
let vin = v(inp) - v(inn)
let vref = v(vrefp) - v(vrefn)
let dp = v(dp)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata weight.txt vod vid vin vref dp p2
.endc
.end

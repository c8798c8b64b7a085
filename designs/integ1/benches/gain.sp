* integ1 incremental DC gain over the output swing
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/integ1/integ1.spice
.include clockgen.sp
.param vcm={vdd/2}

* supplies, bias, and references at VCM so that each period adds a quarter of the input
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
IBIAS VDD IBIAS 10u
VREFP VREFP 0 {vcm}
VREFN VREFN 0 {vcm}

* a -1 V differential period and two at -1.6 V take the output to -1.05 V, and 21 periods
* at +0.4 V walk it back up to +1.05 V in 0.1 V steps, two of which centre on -1 V and +1 V
VINP INP 0 PWL(0 {vcm-0.5} 49.9n {vcm-0.5} 50n {vcm-0.8} 149.9n {vcm-0.8} 150n {vcm+0.2})
VINN INN 0 PWL(0 {vcm+0.5} 49.9n {vcm+0.5} 50n {vcm+0.8} 149.9n {vcm+0.8} 150n {vcm-0.2})

* enabled, released from precharge and hold at 10 ns
VEN EN 0 {vdd}
VENB ENB 0 0
VPRE PRE 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VHOLD HOLD 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
VHOLDB HOLDB 0 PWL(0 0 10n 0 10.1n {vdd})

* 20 MHz clock, bit low
VCK CK 0 PULSE(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
VBIT BIT 0 0
XCLK CK BIT P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

XDUT VDD 0 IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB
+ P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2 integ1

* The summing nodes move by tens of uV a step, so the solution must be tighter than by default.
.options reltol=3e-4 vntol=1e-7
.control
tran 1n 1230n

* write output, OTA input and phase for the post script
let vod = v(outp) - v(outn)
let vid = v(sump) - v(sumn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
wrdata gain.txt vod vid p1
.endc
.end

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

* A -1 V differential period and two at -1.6 V take the output to -1.05 V, and the input then
* rests at zero for the dwell. 22 periods at +0.4 V, each followed by a quiet period at zero,
* walk the output up to +1.15 V in 0.1 V steps, two of which centre on -1 V and +1 V.
* The dwell lets the summing nodes settle from the large steps, in 10 periods at ss in every sample
* tried. The step above +1.05 V keeps the staircase past +1 V where a sample's offset, integrated in
* every period, walks the output down by up to 1.4 mV a period.
.param dwell=500n
.csparam stop={dwell+2380n}
VSTAIR STAIR 0 PULSE(0 0.4 {dwell+149.9n} 0.1n 0.1n 49.8n 100n)
VDESCENT VDIFF STAIR PWL(0 -1 49.9n -1 50n -1.6 149.9n -1.6 150n 0)
EINP INP VCM VDIFF 0 0.5
EINN INN VCM VDIFF 0 -0.5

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

* The summing nodes move by a few uV a step and must drift by less than 1 uV a period, so the
* solution must be tighter than by default.
.options reltol=3e-4 vntol=1e-7
.control
tran 1n $&stop

* write output, OTA input and phase for the post script
let vod = v(outp) - v(outn)
let vid = v(sump) - v(sumn)
let vin = v(inp) - v(inn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
wrdata gain.txt vod vid vin p1
.endc
.end

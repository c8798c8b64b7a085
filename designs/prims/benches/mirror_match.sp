* mirror ratio at the bias current
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/prims/mirror.spice

* diode reference fed from the block's 10 uA bias, output held at the reference's drain voltage
XM DR DO DR VDD VDD mirror
VDD VDD 0 {vdd}
IREF DR 0 10u
EO DOX 0 DR 0 1
VO DOX DO 0

.control
op
let ratio = abs(i(VO)) / (4 * 10u)
let ratio_error_pct = 100 * (ratio - 1)
let vgs_mv = 1000 * (v(VDD) - v(DR))
print ratio_error_pct vgs_mv
.endc
.end

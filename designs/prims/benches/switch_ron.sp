* transmission gate on-resistance over the input range
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/prims/switch.spice

XS A Z G GB BN BP switch

* gates fully on, bulks at the rails
VG G 0 {vdd}
VGB GB 0 0
VBN BN 0 0
VBP BP 0 {vdd}

* A walks from rail to rail, Z follows 10 mV below it
VX X 0 0
EA A 0 X 0 {vdd}
EZ ZP 0 A 0 1
VOFF ZP Z 0.01

.control
dc VX 0 1 0.005
let ron = 0.01 / abs(i(VOFF))
let ron_peak_kohm = vecmax(ron) / 1000
let ron_vcm_kohm = ron[100] / 1000
print ron_peak_kohm ron_vcm_kohm
.endc
.end

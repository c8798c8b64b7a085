* caparray_diff ratio and top-plate coupling
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/prims/caparray_diff.spice

* one copy of the array per bottom plate, driven alone, with every other pin held at mid-supply
X0 t00 b00 t01 b01 t02 b02 t03 b03 sh0 caparray_diff
X1 t10 b10 t11 b11 t12 b12 t13 b13 sh1 caparray_diff
X2 t20 b20 t21 b21 t22 b22 t23 b23 sh2 caparray_diff
X3 t30 b30 t31 b31 t32 b32 t33 b33 sh3 caparray_diff

VT00 t00 0 DC {vdd/2}
VT01 t01 0 DC {vdd/2}
VT02 t02 0 DC {vdd/2}
VT03 t03 0 DC {vdd/2}
VB00 b00 0 DC {vdd/2} AC 1
VB01 b01 0 DC {vdd/2}
VB02 b02 0 DC {vdd/2}
VB03 b03 0 DC {vdd/2}
VSH0 sh0 0 DC {vdd/2}
VT10 t10 0 DC {vdd/2}
VT11 t11 0 DC {vdd/2}
VT12 t12 0 DC {vdd/2}
VT13 t13 0 DC {vdd/2}
VB10 b10 0 DC {vdd/2}
VB11 b11 0 DC {vdd/2} AC 1
VB12 b12 0 DC {vdd/2}
VB13 b13 0 DC {vdd/2}
VSH1 sh1 0 DC {vdd/2}
VT20 t20 0 DC {vdd/2}
VT21 t21 0 DC {vdd/2}
VT22 t22 0 DC {vdd/2}
VT23 t23 0 DC {vdd/2}
VB20 b20 0 DC {vdd/2}
VB21 b21 0 DC {vdd/2}
VB22 b22 0 DC {vdd/2} AC 1
VB23 b23 0 DC {vdd/2}
VSH2 sh2 0 DC {vdd/2}
VT30 t30 0 DC {vdd/2}
VT31 t31 0 DC {vdd/2}
VT32 t32 0 DC {vdd/2}
VT33 t33 0 DC {vdd/2}
VB30 b30 0 DC {vdd/2}
VB31 b31 0 DC {vdd/2}
VB32 b32 0 DC {vdd/2}
VB33 b33 0 DC {vdd/2} AC 1
VSH3 sh3 0 DC {vdd/2}

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitance from each top plate to each bottom plate in fF, c_top_bottom
let c00 = real(abs(imag(i(VT00))) / omega) * 1e15
let c01 = real(abs(imag(i(VT10))) / omega) * 1e15
let c02 = real(abs(imag(i(VT20))) / omega) * 1e15
let c03 = real(abs(imag(i(VT30))) / omega) * 1e15
let c10 = real(abs(imag(i(VT01))) / omega) * 1e15
let c11 = real(abs(imag(i(VT11))) / omega) * 1e15
let c12 = real(abs(imag(i(VT21))) / omega) * 1e15
let c13 = real(abs(imag(i(VT31))) / omega) * 1e15
let c20 = real(abs(imag(i(VT02))) / omega) * 1e15
let c21 = real(abs(imag(i(VT12))) / omega) * 1e15
let c22 = real(abs(imag(i(VT22))) / omega) * 1e15
let c23 = real(abs(imag(i(VT32))) / omega) * 1e15
let c30 = real(abs(imag(i(VT03))) / omega) * 1e15
let c31 = real(abs(imag(i(VT13))) / omega) * 1e15
let c32 = real(abs(imag(i(VT23))) / omega) * 1e15
let c33 = real(abs(imag(i(VT33))) / omega) * 1e15

* error of each group's ratio to group 0 against 1, 4, 1, 4, in %
let e1 = 100 * abs((c11 / c00) / 4 - 1)
let e2 = 100 * abs((c22 / c00) / 1 - 1)
let e3 = 100 * abs((c33 / c00) / 4 - 1)
let ratio_error_pct = e1
let ratio_error_pct = (ratio_error_pct + e2 + abs(ratio_error_pct - e2)) / 2
let ratio_error_pct = (ratio_error_pct + e3 + abs(ratio_error_pct - e3)) / 2

* largest coupling of a top plate to another group's bottom plate
let top_coupling_ff = c01
let top_coupling_ff = (top_coupling_ff + c02 + abs(top_coupling_ff - c02)) / 2
let top_coupling_ff = (top_coupling_ff + c03 + abs(top_coupling_ff - c03)) / 2
let top_coupling_ff = (top_coupling_ff + c10 + abs(top_coupling_ff - c10)) / 2
let top_coupling_ff = (top_coupling_ff + c12 + abs(top_coupling_ff - c12)) / 2
let top_coupling_ff = (top_coupling_ff + c13 + abs(top_coupling_ff - c13)) / 2
let top_coupling_ff = (top_coupling_ff + c20 + abs(top_coupling_ff - c20)) / 2
let top_coupling_ff = (top_coupling_ff + c21 + abs(top_coupling_ff - c21)) / 2
let top_coupling_ff = (top_coupling_ff + c23 + abs(top_coupling_ff - c23)) / 2
let top_coupling_ff = (top_coupling_ff + c30 + abs(top_coupling_ff - c30)) / 2
let top_coupling_ff = (top_coupling_ff + c31 + abs(top_coupling_ff - c31)) / 2
let top_coupling_ff = (top_coupling_ff + c32 + abs(top_coupling_ff - c32)) / 2

let c0_ff = c00
let c1_ff = c11
let c2_ff = c22
let c3_ff = c33
print c0_ff c1_ff c2_ff c3_ff ratio_error_pct top_coupling_ff
.endc
.end

* test case for the device-voltage scan: a bench of the cell amp in the form of the integrator's benches
.param vdd=1.8
.lib sky130.lib.spice tt
.include two_level.spice

* INP rises to vdd and back, so that vdd is the largest voltage on any device
VDD VDD 0 {vdd}
VINP INP 0 PWL(0 0 1n {vdd} 2n 0)
VINN INN 0 0.9
VOUTP OUTP 0 0.9
VOUTN OUTN 0 0.9

XDUT INP INN OUTP OUTN VDD 0 amp

.control
listing e
tran 10p 3n
.endc
.end

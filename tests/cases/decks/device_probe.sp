* test case for the deck lint: a device probe inside the cell
.param vdd=1.8

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9

.control
set num_threads=1
op
let gm = @m.xdut.xm1[gm]
print v(OUTP) gm
.endc
.end

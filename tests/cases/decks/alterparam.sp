* test case for the deck lint: alterparam inside the control block
.param vdd=1.8

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9

.control
set num_threads=1
AlterParam vdd=1.7
tran 1n 100n
print v(OUTP)
.endc
.end

* test case for the deck lint: reset inside the control block
.param vdd=1.8

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9

.control
set num_threads=1
op
reset
tran 1n 100n
print v(OUTP)
.endc
.end

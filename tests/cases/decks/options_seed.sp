* test case for the deck lint: a seed set on the options card
.param vdd=1.8
.options seed=3

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9

.control
set num_threads=1
tran 1n 100n
print v(OUTP)
.endc
.end

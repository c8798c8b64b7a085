* test case for the deck lint: a probe of a net that only the bench holds
.param vdd=1.8

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9
RLOAD OUTP LOAD 10k
CLOAD LOAD 0 1p

.control
set num_threads=1
tran 1n 100n
print v(OUTP) v(LOAD)
.endc
.end

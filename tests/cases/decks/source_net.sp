* test case for the deck lint: a probe of a net that a source of the bench drives
.param vdd=1.8

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9
VSTART START 0 PWL(0 0 10n 0 10.1n {vdd})
CLOAD OUTP 0 1p

.control
set num_threads=1
tran 1n 100n
print v(OUTP) v(START)
.endc
.end

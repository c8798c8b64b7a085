* test case for the deck lint: a probe of a net inside the cell
.param vdd=1.8

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9

.control
set num_threads=1
tran 1n 100n
print v(OUTP) v(xdut.x1.n)
.endc
.end

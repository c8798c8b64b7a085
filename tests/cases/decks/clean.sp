* test case for the deck lint: a clean bench of the cell amp
.param vdd=1.8

XDUT INP INN OUTP OUTN VDD 0 amp
VDD VDD 0 {vdd}
VINP INP 0 0.9
VINN INN 0 0.9
RLOAD OUTP LOAD 10k
CLOAD LOAD 0 1p

* reset, alterparam and .options seed=1 in a comment line do not count
.ic v(OUTP)=0.9 v(OUTN)=0.9
.meas tran vod_peak max v(OUTP,OUTN)

.control
set num_threads=1 ; alterparam vdd=1.7 after a semicolon is a comment
tran 1n 100n $ reset after a dollar and a space is a comment
let vod = v(OUTP) - v(OUTN)
let half = vecmax(v(VDD)) / 2
meas tran cross when v(OUTP)=$&half rise=1
print vod
.endc
.end

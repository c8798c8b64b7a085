* pair capacitance balance
.param vdd=1.8
.lib sky130.lib.spice tt
.include ../../../build/prims/pair.spice

* one copy of the pair per driven pin, so that a single AC analysis gives every figure
XDA DA1 DB1 G1 G1 0 0 pair
XDB DA2 DB2 G2 G2 0 0 pair
XGA D3 D3 GA3 GB3 0 0 pair
XGB D4 D4 GA4 GB4 0 0 pair

* drains and gates at mid-supply, sources and bulk at ground
VDA1 DA1 0 DC {vdd/2} AC 1
VDB1 DB1 0 DC {vdd/2}
VG1 G1 0 DC {vdd/2}
VDA2 DA2 0 DC {vdd/2}
VDB2 DB2 0 DC {vdd/2} AC 1
VG2 G2 0 DC {vdd/2}
VD3 D3 0 DC {vdd/2}
VGA3 GA3 0 DC {vdd/2} AC 1
VGB3 GB3 0 DC {vdd/2}
VD4 D4 0 DC {vdd/2}
VGA4 GA4 0 DC {vdd/2}
VGB4 GB4 0 DC {vdd/2} AC 1

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cda = abs(imag(i(VDA1))) / omega
let cdb = abs(imag(i(VDB2))) / omega
let cga = abs(imag(i(VGA3))) / omega
let cgb = abs(imag(i(VGB4))) / omega
let cda_ff = real(cda) * 1e15
let cdb_ff = real(cdb) * 1e15
let cga_ff = real(cga) * 1e15
let cgb_ff = real(cgb) * 1e15
let cd_imbalance_pct = 200 * abs(cda_ff - cdb_ff) / (cda_ff + cdb_ff)
let cg_imbalance_pct = 200 * abs(cga_ff - cgb_ff) / (cga_ff + cgb_ff)
print cda_ff cdb_ff cga_ff cgb_ff cd_imbalance_pct cg_imbalance_pct
.endc
.end

# First integrator on the schematic

integ1 is a fully differential folded-cascode OTA with an nfet_01v8_lvt input pair, PMOS
sources and cascodes above the folding nodes, and NMOS cascodes and sinks below the
outputs. A switched-capacitor CMFB, refreshed in both phases, drives the sinks. The
bottom-plate switches are transmission gates and the top-plate switches are
nfet_01v8_lvt. The 1,4,1,4 capacitor array gives Cs = 0.5 pF and Cf = 2 pF on each side.
The bias is mirrored from IBIAS. The reference of the PMOS sources sits under a replica of
their cascode, and a replica of one sink under its cascode gives the CMFB its reference.

The schematic is rendered from designs/integ1/design.toml, which `gaintk size integ1`
writes from the gm/ID tables. Every figure below comes from the committed design point of
commit 5af6cf2.

## Pins

| pin | use |
|---|---|
| VDD, VSS | supply |
| IBIAS | 10 uA into the block |
| VCM, VREFP, VREFN | common mode and references |
| INP, INN | input, sampled on the bottom plates in phase 1 |
| OUTP, OUTN | output |
| SUMP, SUMN | summing nodes, the OTA's inputs |
| TOPP, TOPN, BOTP, BOTN | top and bottom plates of Cs, for the settle bench's voltage scan |
| EN, ENB | bias enable and its complement |
| PRE | precharge: the CMFB node to its reference and the outputs to VCM |
| HOLD | holds SUMP and SUMN at VCM until the integrator is released |
| P1, P1B, P1D, P1DB, P2, P2B | phases and complements from the clock generator |
| DP, DPB, DN, DNB | the delayed phase 2 gated by the quantizer bit, and complements |

## Design point

| device | type | W x fingers / L (um) | current |
|---|---|---|---|
| input pair | nfet_01v8_lvt | 5 x 8 / 0.5, ABBA | 180 uA each |
| tail | nfet_01v8 | 2 x 72 / 1 | 360 uA, 36 times IBIAS |
| PMOS sources | pfet_01v8 | 5 x 40 / 0.5 each side | 267 uA each |
| PMOS cascodes | pfet_01v8 | 5 x 19 / 0.5 | 87 uA |
| NMOS cascodes | nfet_01v8 | 5 x 6 / 0.5 | 87 uA |
| NMOS sinks | nfet_01v8 | 2 x 18 / 1 each side | 87 uA, set by the CMFB |
| top-plate switches | nfet_01v8_lvt | 2.5 x 16 / 0.15 | |
| bottom-plate switches | nfet_01v8_lvt and pfet_01v8_lvt | 2.5 and 5 x 4 / 0.15 and 0.35 | |

## Figures at every corner

Simulated by `signoff run signoff/integ1.toml` on the schematic at commit 5af6cf2. The
predictions are those that `gaintk size integ1 --fs 20e6` wrote into the design point.

| corner | settle.settle_ns | predicted | with the pair at W/2 | predicted at W/2 |
|---|---|---|---|---|
| tt | 11.89 | 10.41 | 14.94 | 11.35 |
| ss | 15.28 | 10.88 | 23.69 | 12.05 |
| ff | 11.12 | 9.86 | 10.84 | 10.52 |
| sf | 12.51 | 10.41 | 14.74 | 11.34 |
| fs | 12.97 | 10.41 | 15.39 | 11.36 |

| corner | gain.dc_gain_db (least, +/-1 V) | gain.dc_gain_mid_db | predicted at +/-1 V | predicted at 0 V |
|---|---|---|---|---|
| tt | 44.58 | 65.82 | 49.53 | 59.86 |
| ss | 35.99 | 65.14 | 36.56 | 56.26 |
| ff | 59.94 | 64.29 | 57.43 | 63.66 |
| sf | 44.61 | 72.89 | 49.50 | 59.84 |
| fs | 45.53 | 66.10 | 49.51 | 59.84 |

The settling row (at most 20 ns) is met at every corner, with 4.7 ns to spare at ss. The
sizing's model counts slewing and one pole only, so it reads 2 to 4 ns low. It leaves out
the top-plate switch, whose channel is lifted above VDD while it passes the charge, and
the folding pole.

The halved input pair (the halve_input_pair_w fault) is caught at ss, where settling
grows to 23.7 ns. The sizing predicted only 1.2 ns more, and so would not have caught it.

The dc_gain row (at least 60 dB) is missed. At ss each rail leaves 0.36 V for the
cascode and its source, so both run at the edge of saturation at the swing's ends.

## Gain

At ss the incremental gain over each 0.1 V step of the gain bench's walk was (same run,
one value per step, upward walk):

| output (V) | -1.0 | -0.9 | -0.8 | -0.7 | -0.6 | 0 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 36.7 | 40.3 | 45.2 | 52.2 | 58.9 | 65.1 | 58.4 | 51.9 | 45.0 | 40.2 | 36.0 |

Between -0.5 V and +0.5 V the steps read 58 to 86 dB. There the step of the summing
nodes is 10 to 50 uV, close to what the simulator resolves, so those values scatter. The
least gain lies at the ends, where the step is over 1 mV.

This is the first attempt at the row. A single folded-cascode stage cannot reach 60 dB at
+/-1 V at ss, because both devices of each output stack need about 0.2 V. Gain boosting
of the cascodes, or a second stage that swings the output, can. Gain boosting at this
supply needs folded auxiliary amplifiers: a plain five-transistor amplifier cannot drive
the NMOS cascode's gate (about 0.75 V) from an input near 0.15 V, or the PMOS cascode's
gate (about 0.65 V) from an input near VDD - 0.15 V. In an exploration with ideal
bias and ideal boosters of gain 30 (behavioural sources, never part of the block), a
stage of the same kind gave 69 to 73 dB at +/-1 V at ss.

## Voltages across the switches

The settle bench prints the peak top-plate voltage and the largest voltage across any
switch, both from the block's pins. At ss the top plate of Cs peaks at 2.06 V, and the
largest voltage across a switch is 2.06 V at ss and 2.13 V at fs. Both exceed the 1.95 V
of the project's device-voltage row, which stays open. In an exploration with ideal
phases on an earlier design point, smaller bottom-plate switches and larger top-plate
switches lowered the peak only to 1.99 V.

## Bench run times

| bench | run time at ss, one thread |
|---|---|
| gain | 15.5 s |
| settle | 11.0 s |

Each time is one ngspice run with the kit's load, on the schematic.

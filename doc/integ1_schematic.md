# First integrator on the schematic

integ1 is a fully differential folded-cascode OTA with an nfet_01v8_lvt input pair, PMOS
sources and cascodes above the folding nodes, and NMOS cascodes and sinks below the
outputs. A switched-capacitor CMFB, refreshed in both phases, drives the sinks. The
bottom-plate switches are transmission gates and the top-plate switches are
nfet_01v8_lvt. The 1,4,1,4 capacitor array gives Cs = 0.5 pF and Cf = 2 pF on each side.
The bias is mirrored from IBIAS. The reference of the PMOS sources sits under a replica of
their cascode, and a replica of one sink under its cascode gives the CMFB its reference.
A second, larger pair of CMFB capacitors joins the loop only while HOLD is high, at
wake-up.

The schematic is rendered from designs/integ1/design.toml, which `gaintk size integ1`
writes from the gm/ID tables. Every figure below comes from the committed design point of
commit 885fb8a, from `signoff run signoff/integ1.toml` at that commit unless a row names
another run.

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
| EN, ENB | bias enable and its complement, which cut every bias branch at its drain |
| PRE | precharge: the CMFB node to its reference and the outputs to VCM |
| HOLD | holds SUMP and SUMN at VCM until the integrator is released, and joins the larger CMFB pair to the loop |
| P1, P1B, P1D, P1DB, P2, P2B | phases and complements from the clock generator |
| DP, DPB, DN, DNB | the delayed phase 2 gated by the quantizer bit, and complements |

## Design point

| device | type | W x fingers / L (um) | current |
|---|---|---|---|
| input pair | nfet_01v8_lvt | 5 x 8 / 0.5, ABBA | 180 uA each |
| tail | nfet_01v8 | 1 x 72 / 0.5 | 360 uA, 36 times IBIAS |
| PMOS sources | pfet_01v8 | 5 x 40 / 0.5 each side | 267 uA each |
| PMOS cascodes | pfet_01v8 | 5 x 19 / 0.5 | 87 uA |
| NMOS cascodes | nfet_01v8 | 5 x 6 / 0.5 | 87 uA |
| NMOS sinks | nfet_01v8 | 2 x 24 / 0.5 each side | 87 uA, set by the CMFB |
| top-plate switches | nfet_01v8_lvt | 2.5 x 16 / 0.15 | |
| bottom-plate switches | nfet_01v8_lvt and pfet_01v8_lvt | 2.5 and 5 x 4 / 0.15 and 0.35 | |
| CMFB capacitors | cap_mim_m3_1 | 0.1 pF, 0.05 pF, and 0.2 pF while HOLD is high | |

## Figures at every corner

| row (limit) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| dc_gain (at least 60 dB) | 44.24 | 36.31 | 61.00 | 43.95 | 44.72 |
| settling (at most 20 ns) | 10.95 | 15.52 | 11.03 | 12.33 | 13.09 |
| supply_current (at most 1.5 mA) | 0.621 | 0.616 | 0.624 | 0.621 | 0.620 |
| wake (at most 300 ns) | 200.9 | 175.9 | 225.9 | 200.9 | 175.9 |
| pd_current (at most 5 uA, 27 C) | 0.00026 | 0.00023 | 0.00029 | 0.00027 | 0.00023 |
| g1_error (at most 0.2 %) | 0.0003 | 0.0173 | 0.0266 | 0.0141 | 0.0049 |

Wake-up and g1_error are judged by signoff in 20 mismatch samples at tt, where the worst
samples gave 225.9 ns and 0.0668 %. Their figures at each corner come from
`signoff sim signoff/integ1.toml wake --schematic --samples 0` and the same for weight, at
885fb8a. The pd figure is a fraction of a nA, because EN cuts every branch and IBIAS is
off.

The predictions are those that `gaintk size integ1 --fs 20e6` wrote into the design point.

| corner | settle_ns | predicted | with the pair at W/2 | predicted at W/2 | wake predicted |
|---|---|---|---|---|---|
| tt | 10.95 | 10.41 | 15.06 | 11.35 | 200 |
| ss | 15.52 | 10.88 | 19.14 | 12.05 | 200 |
| ff | 11.03 | 9.86 | 12.06 | 10.52 | 200 |
| sf | 12.33 | 10.41 | 14.71 | 11.34 | 200 |
| fs | 13.09 | 10.41 | 15.47 | 11.36 | 200 |

| corner | dc_gain_db at +/-1 V | predicted | predicted at 0 V | supply_current | predicted |
|---|---|---|---|---|---|
| tt | 44.24 | 50.76 | 61.34 | 0.621 | 0.623 |
| ss | 36.31 | 37.66 | 58.35 | 0.616 | 0.623 |
| ff | 61.00 | 57.94 | 64.21 | 0.624 | 0.623 |
| sf | 43.95 | 50.75 | 61.34 | 0.621 | 0.623 |
| fs | 44.72 | 50.76 | 61.35 | 0.620 | 0.623 |

The settling row is met at every corner, with 4.5 ns to spare at ss. The sizing's model
counts slewing and one pole only, so it reads up to 4.6 ns low. It leaves out the
top-plate switch, whose channel is lifted above VDD while it passes the charge, and the
folding pole.

The halved input pair (the halve_input_pair_w fault) is not caught: at ss settling grows
to 19.14 ns, under the 20 ns row, and less elsewhere. The fault stays in the configuration
and is listed as a miss. The design point of commit 5af6cf2 caught it (23.7 ns at ss),
and the wake-up work (a shorter tail, shorter sinks and a CMFB precharged from a replica)
took the catch away without lowering the design's margin.

The dc_gain row (at least 60 dB) is missed at every corner but ff. At ss each rail leaves
0.36 V for the cascode and its source, so both run at the edge of saturation at the
swing's ends.

## Gain

At ss the incremental gain over each 0.1 V step of the gain bench's upward walk was
(`signoff sim signoff/integ1.toml gain --schematic` at 885fb8a):

| output (V) | -1.0 | -0.9 | -0.8 | -0.7 | -0.6 | 0 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 36.6 | 40.0 | 44.5 | 51.5 | 58.5 | 67.1 | 58.9 | 51.3 | 44.6 | 40.2 | 37.0 |

The bench solves with a relative tolerance of 3e-4, because the summing nodes move by
tens of uV a step. At ngspice's default of 1e-3 a step of 6 uV came out with the wrong
sign near -0.4 V at ss, which the post script refuses.

This is the first attempt at the row. A single folded-cascode stage cannot reach 60 dB at
+/-1 V at ss, because both devices of each output stack need about 0.2 V. Gain boosting
of the cascodes, or a second stage that swings the output, can. Gain boosting at this
supply needs folded auxiliary amplifiers: a plain five-transistor amplifier cannot drive
the NMOS cascode's gate (about 0.75 V) from an input near 0.15 V, or the PMOS cascode's
gate (about 0.65 V) from an input near VDD - 0.15 V. In an exploration with ideal
bias and ideal boosters of gain 30 (behavioural sources, never part of the block), a
stage of the same kind gave 69 to 73 dB at +/-1 V at ss.

## Voltages across the devices

The settle bench prints the peak top-plate voltage and the largest voltage across any
switch, both from the block's pins: 1.99 V to 2.13 V at the corners. `gaintk check
voltages` scans every device of the schematic in the settle and wake benches (see
Device voltages in the README). The bottom-plate switches see the most, because BOTP and
BOTN float between P1D and DP or DN and are lifted above VDD by the edges. The row of
1.95 V stays open as unmet:integ1_device_voltage.

## Bench run times

| bench | run time at ss, one thread |
|---|---|
| gain | 25.8 s |
| settle | 15.6 s |
| supply | 18.5 s |
| pd | 2.4 s |
| wake | 17.9 s |
| weight | 8.9 s |

Each time is one ngspice run with the kit's load, on the schematic, at 885fb8a. The supply, wake and weight runs were timed four at a time beside other work, so they read high.

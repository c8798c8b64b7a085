# First integrator on the schematic

integ1 is a fully differential gain-boosted folded-cascode OTA in a switched-capacitor
integrator. The input pair is nfet_01v8_lvt. PMOS sources feed the folding nodes, PMOS
cascodes carry the signal current down to the outputs, and NMOS cascodes over NMOS sinks
form the lower half of each output stack. Each of the four main cascodes is driven by a
folded booster that holds the cascode's source at a replica's level: the folding nodes at
PR, the drain of a replica of the sources under a replica of their cascode, and the sinks'
drains at R4, the drain of a replica of the sink under its cascode. PR and R4 are bypassed
by MOS capacitors. A switched-capacitor CMFB, refreshed in both phases, drives the sinks,
and a larger pair of CMFB capacitors joins the loop only while HOLD is high. The
bottom-plate switches are transmission gates and the top-plate switches are
nfet_01v8_lvt, with half-size dummies on the summing nodes driven by P2B. The 1,4,1,4
capacitor array gives Cs = 0.5 pF and Cf = 2 pF on each side.

The schematic is rendered from designs/integ1/design.toml, which `gaintk size integ1`
writes from the gm/ID tables. Every figure below comes from the design point of commit
193b378, from `signoff run signoff/integ1.toml` at that commit unless a row names another
run.

## Pins

| pin | use |
|---|---|
| VDD, VSS | supply |
| IBIAS | 10 uA into the block |
| VCM, VREFP, VREFN | common mode and references |
| INP, INN | input, sampled on the bottom plates in phase 1 |
| OUTP, OUTN | output |
| SUMP, SUMN | summing nodes, the OTA's inputs |
| TOPP, TOPN, BOTP, BOTN | top and bottom plates of Cs, for the voltage scan |
| EN, ENB | bias enable and its complement, which cut every bias branch at its drain and each booster's tail and mirror |
| PRE | precharge: the CMFB node to its reference and the outputs to VCM |
| HOLD | holds SUMP and SUMN at VCM until the integrator is released, and joins the larger CMFB pair to the loop |
| P1, P1B, P1D, P1DB, P2, P2B | phases and complements from the clock generator |
| DP, DPB, DN, DNB | the delayed phase 2 gated by the quantizer bit, and complements |
| GCP1, GCP2 | gates of the PMOS cascodes on OUTP and OUTN, driven by their boosters |
| GCN1, GCN2 | gates of the NMOS cascodes on OUTP and OUTN, driven by their boosters |

## Design point

| device | type | W x fingers / L (um) | current at tt |
|---|---|---|---|
| input pair | nfet_01v8_lvt | 5 x 8 / 0.5, ABBA | 180 uA each |
| tail | nfet_01v8 | 1 x 72 / 0.5 | 360 uA, 36 times IBIAS |
| PMOS sources | pfet_01v8 | 5 x 58 / 0.5 each side | about 430 uA each, 1.2 times the tail |
| PMOS cascodes | pfet_01v8 | 5 x 43 / 0.5 | about 250 uA |
| NMOS cascodes | nfet_01v8 | 5 x 10 / 0.5 | about 250 uA |
| NMOS sinks | nfet_01v8 | 2 x 54 / 0.5 each side | set by the CMFB |
| PMOS-side boosters | nfet_01v8 pair 4 x 4 / 0.5, tail 1 x 12, sources 5 x 10, cascodes 5 x 2, cascoded NMOS mirror 2 x 8 | | 60 uA tail |
| NMOS-side boosters | pfet_01v8 pair 5 x 4 / 0.5, tail 5 x 2, sinks 1 x 8, cascodes 5 x 2, cascoded PMOS mirror 2 x 6 | | about 13 uA tail |
| reference bypass | nfet_01v8 on PR and pfet_01v8 on R4 | 5 x 4 / 5 each | |
| top-plate switches | nfet_01v8_lvt | 2.5 x 16 / 0.15, dummies 2.5 x 8 | |
| bottom-plate switches | nfet_01v8_lvt and pfet_01v8_lvt | 2.5 and 5 x 4 / 0.15 and 0.35 | |
| CMFB capacitors | cap_mim_m3_1 | 0.1 pF, 0.05 pF, and 0.2 pF while HOLD is high | |

The sequencer releases PRE on the first phase 1 that comes 90 ns after the request, when
the bias lines and the boosters have settled, and HOLD one period later.

## Figures at every corner

| row (limit) | tt | ss | ff | sf | fs | margin |
|---|---|---|---|---|---|---|
| dc_gain (at least 60 dB) | 86.01 | 81.37 | 86.00 | 86.01 | 86.02 | 21.4 dB at ss |
| settling (at most 20 ns) | 12.25 | 14.99 | 10.67 | 12.12 | 12.51 | 5.0 ns at ss |
| supply_current (at most 1.5 mA) | 1.255 | 1.250 | 1.254 | 1.254 | 1.253 | 0.245 mA |
| wake (at most 300 ns) | 225.9 | 225.9 | 225.9 | 225.9 | 225.9 | 74 ns |
| pd_current (at most 5 uA, 27 C) | 0.0009 | 0.0005 | 0.0060 | 0.0006 | 0.0024 | about 5 uA |
| g1_error (at most 0.2 %) | 0.0086 | 0.0094 | 0.0196 | 0.0042 | 0.0027 | 0.18 points |

signoff judges wake-up and g1_error in 20 mismatch samples at tt. The wake-up took 225.9
to 226.0 ns and g1_error 0.0569 % at worst (`signoff run signoff/integ1.toml` at commit 0563aff). The wake-up at each corner comes from
`signoff sim signoff/integ1.toml wake --schematic --corner C --samples 0`, and g1_error the
same way for weight. The gain bench's figure of 86.0 dB is its floor, not the OTA's gain
(see Attempts at dc_gain). The stretch row dc_gain_68 (at least 68 dB) is met as well.

### Predictions

The predictions are those that `gaintk size integ1 --fs 20e6` wrote into the design point.

| corner | settle_ns / predicted | gain at vod = -1 V, AC bench / predicted at the edge | gain at vod = 0, AC bench / predicted | supply_current / predicted |
|---|---|---|---|---|
| tt | 12.25 / 7.66 | 98.94 / 97.38 | 108.23 / 110.31 | 1.255 / 1.290 |
| ss | 14.99 / 8.25 | 82.27 / 79.87 | 104.80 / 103.87 | 1.250 / 1.290 |
| ff | 10.67 / 6.97 | not converged / 108.68 | not converged / 116.14 | 1.254 / 1.290 |
| sf | 12.12 / 7.66 | 97.78 / 96.85 | 107.06 / 109.69 | 1.254 / 1.290 |
| fs | 12.51 / 7.67 | 99.34 / 97.59 | 108.61 / 110.56 | 1.253 / 1.290 |

The AC figures come from `signoff sim signoff/integ1.toml gain_ac --schematic --corner C`.
At ff the operating point at vod = -1 V does not converge (gmin and source stepping fail),
which is listed as a miss. The sizing's settling model counts slewing and one pole, so it
reads 4 to 7 ns low; it leaves out the top-plate switch, the folding pole and the
boosters' doublet.

## Stability

`signoff sim signoff/integ1.toml stability --schematic --corner C` breaks each loop in a
static phase 2 and reads its phase margin (loop break, the method of record), and reads
each booster loop's closed-loop peaking with a current injected at its cascode-gate pin.

| corner | main loop: margin at crossing | PMOS-side boosters | NMOS-side boosters | least booster by peaking |
|---|---|---|---|---|
| tt | 79.9 deg at 170.8 MHz | 52.3 deg at 241.4 MHz | 55.7 deg at 184.2 MHz | 47.0 deg |
| ss | 84.6 deg at 148.3 MHz | 54.1 deg at 212.5 MHz | 56.6 deg at 163.1 MHz | 49.3 deg |
| ff | 75.0 deg at 205.9 MHz | 50.8 deg at 274.0 MHz | 54.1 deg at 216.4 MHz | 45.0 deg |
| sf | 79.4 deg at 173.8 MHz | 50.7 deg at 246.6 MHz | 56.9 deg at 178.0 MHz | 44.7 deg |
| fs | 80.7 deg at 168.2 MHz | 54.1 deg at 234.5 MHz | 54.5 deg at 188.7 MHz | 49.5 deg |

The own rows (main loop at least 60 degrees, each booster loop at least 45 degrees) hold at
every corner by the loop break, with 15 degrees and 5.7 degrees to spare. At ss the
peaking reads the least booster 4.9 degrees lower than the loop break (49.3 against
54.1 degrees), because a booster's closed loop is not exactly second order. The boosters'
crossings, 163 to 274 MHz, lie inside the window between the main loop's closed-loop
bandwidth and the folding pole. The sizing predicted 85 to 137 MHz, about half: it loads
each booster with the whole gate capacitance of its cascode, while the cascode's source
follows its gate and bootstraps most of it.

## Settling in mismatch samples

The own rows hold settling in 20 fixed-seed samples at tt and at ss
(`signoff sim signoff/integ1.toml settle --schematic --corner C --samples 20` at commit
60bb384, which tests/test_own_rows.py runs):

| corner | settling in 20 samples | sigma | nominal |
|---|---|---|---|
| tt | 11.49 to 13.20 ns | 0.53 ns | 12.25 ns |
| ss | 14.29 to 15.77 ns | 0.44 ns | 14.99 ns |

In 20 samples at tt the supply current spread from 1.076 to 1.392 mA, with a sigma of
0.086 mA (`signoff sim signoff/integ1.toml supply --schematic --corner tt --samples 20` at commit
60bb384).
`python3 -m gaintk.sizing.matching` works the same sigma by hand from the kit's mismatch
constants (sigma of VT 3.356 mV um for nfet_01v8 with its geometry factor, 5.856 mV um for
pfet_01v8, over the square root of W L mult) and each device's gm/ID at tt: it gives
0.093 mA (7.4 %). Three devices set the spread: the IBIAS diode XTAIL.XR (1 um x 2, 66 % of
the variance), the branch XBN1 (1 um x 4, 25 %) and the PMOS diode XBP1 (5 um x 3, 8 %).

Until commit 60bb384 the netlists gave each device's fingers as m alone and left the kit's
mult at 1, so ngspice drew one VT for a whole instance with one finger's area. The first
schematic's spread (0.53 to 0.82 mA at tt) and a first run of the boosted one (settling
10.2 to 25.6 ns at tt, supply sigma 0.143 mA against 0.152 mA by hand for that model) came
from that. With mult, the simulated spread matches the fingers as drawn.

The bias devices were therefore left at 1 um by 0.5 um. By the same hand estimate, an
IBIAS unit of 1.5 um by 0.75 um would bring the sigma to 0.058 mA but add about 0.5 pF to
the IBIAS line, which charges from the rail with 10 uA (about 35 ns more before the
precharge can be released), and 2 um by 1 um would give 0.045 mA for about 85 ns more.
Both settling rows and the wake row in samples hold without it.

## Faults

| fault (row) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| none: dc_gain (dB) | 86.01 | 81.37 | 86.00 | 86.01 | 86.02 |
| short_cascode_l: dc_gain (dB) | 86.01 | 86.02 | 86.00 | 86.01 | 86.02 |
| predicted least gain | 89.7 | 83.7 | 91.5 | 89.6 | 89.7 |
| short_cascode_l_all: dc_gain (dB) | 77.93 | 78.08 | 74.67 | 77.44 | 78.04 |
| predicted least gain | 73.0 | 70.7 | 71.5 | 72.9 | 73.2 |
| none: settling (ns) | 12.25 | 14.99 | 10.67 | 12.12 | 12.51 |
| halve_input_pair_w: settling (ns) | 14.46 | 17.49 | 12.09 | 14.40 | 14.57 |
| predicted at W/2 | 8.93 | 9.79 | 7.90 | 8.91 | 8.94 |

Runs: `signoff sim signoff/integ1.toml gain --schematic` (and settle for the halved pair) in
a copy of the tree at commit 193b378 with the fault's patch applied, at every corner. No
fault is caught. The main cascodes at 0.15 um leave the gain at the bench's 86 dB floor:
their boosters keep them regulated, and at the ss edge the shorter device saturates better
(Design review of the first plan, T3). Every cascode at 0.15 um costs 3 to 11 dB, which
the sizing predicted within 4 dB, and leaves 74.7 dB at ff against the 60 dB row. The
halved pair settles in 17.5 ns at ss, under the 20 ns row. Each stays listed as a miss,
and the design is not weakened to catch it. signoff judges only short_cascode_l among the
two cascode faults, because its configuration names only the faults of the locked list.

## Voltages across the devices

The settle bench prints the peak top-plate voltage and the largest voltage across any
switch, both from the block's pins: 1.96 V to 2.13 V at the corners. `gaintk check voltages` was not
run again on the boosted schematic; the row of 1.95 V stays open as
unmet:integ1_device_voltage.

## Bench run times

| bench | run time at ss, one thread |
|---|---|
| gain | 58.5 s |
| settle | 38.4 s |
| supply | 52.6 s |
| pd | 6.7 s |
| wake | 51.3 s |
| weight | 22.9 s |
| stability | 26.9 s (nine ngspice runs) |
| gain_ac | 22.1 s (two ngspice runs) |

Each time is one `signoff sim signoff/integ1.toml BENCH --schematic --corner ss
--samples 0` at commit 0563aff, run one after another with nothing else on the machine, and
includes a few seconds of signoff's own work. Four benches take longer than 30 s: the
boosters add about 80 devices with nodes that switch within a nanosecond, and the
transients take several times more steps than on the first schematic (25.8 s for gain).
This is listed as miss:integ1_bench_run_time.

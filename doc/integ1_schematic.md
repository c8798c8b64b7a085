# First integrator on the schematic

integ1 is a fully differential gain-boosted folded-cascode OTA in a switched-capacitor
integrator. The input pair is nfet_01v8_lvt. PMOS sources feed the folding nodes, PMOS
cascodes carry the signal current down to the outputs, and NMOS cascodes over NMOS sinks
form the lower half of each output stack. Each of the four main cascodes is driven by a
folded booster that holds the cascode's source at a replica's level: the folding nodes at
PR, the drain of a replica of the sources under a replica of their cascode, and the sinks'
drains at R4, the drain of a replica of the sink under its cascode. PR and R4 are bypassed
by MOS capacitors. A switched-capacitor CMFB, refreshed in both phases, drives the sinks
from the reference VCMR, and a larger pair of CMFB capacitors joins the loop only while
HOLD is high. The bottom-plate switches are transmission gates, and each bottom plate
carries a 0.15 pF capacitor to VSS. The top-plate switches are transmission gates as well,
with half-size dummies on the summing nodes driven by the complementary phases. The 1,4,1,4
capacitor array gives Cs = 0.5 pF and Cf = 2 pF on each side.

The schematic is rendered from designs/integ1/design.toml, which `gaintk size integ1`
writes from the gm/ID tables. Every figure below comes from the design point of commit
16c9616, from `signoff run signoff/integ1.toml` at that commit unless a row names another
run. Figures of the design point of commit 5a39191 are marked as such.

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
| HOLD | ties SUMP and SUMN towards VCM until the integrator is released, and joins the larger CMFB pair to the loop |
| HOLDB | complement of HOLD, which ties the larger CMFB pair's refresh nodes to their charge levels once HOLD has fallen |
| P1, P1B, P1D, P1DB, P2, P2B | phases and complements from the clock generator |
| DP, DPB, DN, DNB | the delayed phase 2 gated by the quantizer bit, and complements |
| GCP1, GCP2 | gates of the PMOS cascodes on OUTP and OUTN, driven by their boosters |
| GCN1, GCN2 | gates of the NMOS cascodes on OUTP and OUTN, driven by their boosters |

## Layout

The block is drawn whole from its primitives in 150,833 um2 (385.6 um by 391.2 um, commit
ab8dd8d). Its floorplan, picture, wiring and the rows on its extracted netlist are in
[First integrator's layout](integ1_layout.md).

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
| top-plate switches | nfet_01v8_lvt and pfet_01v8_lvt | 2.5 x 16 / 0.15 and 2.5 x 16 / 0.35, dummies of half the size | |
| bottom-plate switches | nfet_01v8_lvt and pfet_01v8_lvt | 2.5 and 5 x 4 / 0.15 and 0.35 | |
| bottom-plate capacitors | cap_mim_m3_1 | 0.15 pF from each bottom plate to VSS | |
| CMFB capacitors | cap_mim_m3_1 | 0.1 pF, 0.05 pF, and 0.2 pF while HOLD is high | |
| fast bank's switches to CMC | nfet_01v8_lvt | 0.42 x 1 / 0.15 | |
| fast bank's switches to the outputs | nfet_01v8_lvt | 1 x 4 / 0.15 | |
| summing nodes' HOLD switches | nfet_01v8_lvt | 1 x 8 / 0.15 | |
| CMFB reference replica | pfet_01v8 source 5 x 6 / 0.5, nfet_01v8 cascode 5 x 2 / 0.5 and sink 2 x 10 / 0.5 | | about 40 uA, twice a bias branch |

The sequencer releases PRE on the first phase 1 that comes 160 ns after the request, when
the bias lines and the boosters have left their power-down levels, and HOLD one period
later. The figures below were taken with 90 ns, with which the wake bench released PRE
126.8 ns after the request, where it now does so 176.8 ns after it.

## Figures at every corner

| row (limit) | tt | ss | ff | sf | fs | margin |
|---|---|---|---|---|---|---|
| dc_gain (at least 60 dB) | 86.02 | 80.45 | 86.02 | 86.02 | 86.02 | 20.4 dB at ss |
| settling (at most 20 ns) | 12.62 | 15.03 | 10.75 | 12.56 | 12.71 | 5.0 ns at ss |
| supply_current (at most 1.5 mA) | 1.275 | 1.270 | 1.276 | 1.274 | 1.274 | 0.224 mA |
| wake (at most 300 ns) | 125.5 | 150.9 | 118.3 | 128.0 | 122.3 | 149 ns |
| pd_current (at most 5 uA, 27 C) | 0.0011 | 0.0006 | 0.0065 | 0.0007 | 0.0026 | about 5 uA |
| g1_error (at most 0.2 %) | 0.0025 | 0.0020 | 0.0045 | 0.0016 | 0.0029 | 0.20 points |

signoff judges wake-up and g1_error in 20 mismatch samples at tt. The wake-up took 116.6
to 136.7 ns and g1_error 0.0608 % at worst. The wake-up and g1_error at each corner come
from `signoff sim signoff/integ1.toml wake weight --schematic --samples 0` at commit
16c9616. The gain bench's figure of 86.0 dB is its floor, not the OTA's gain (see Attempts
at dc_gain). The stretch row dc_gain_68 (at least 68 dB) is met as well.

The wake figure is the start of the final interval in which both common modes and the
supply current stay in their bands. The sequencer releases the summing nodes 176.8 ns
after the request in the wake bench, and the common modes now stay in band through that
release, so the figure can lie before it (118.3 to 150.9 ns at the corners). The hold
switches are weaker than the loop through Cf, so the integrator already integrates in the
phase 2 that runs after PRE's release while HOLD is still high, and its state at the
release is not zero. A user of the block therefore waits for the release as well, whose
delays are given in the user guide page Integrator's sequencer.

### Predictions

The predictions are those that `gaintk size integ1 --fs 20e6` wrote into the design point.

| corner | settle_ns / predicted | gain at vod = -1 V, AC bench / predicted at the edge | gain at vod = 0, AC bench / predicted | supply_current / predicted |
|---|---|---|---|---|
| tt | 12.62 / 7.66 | 98.97 / 97.38 | 108.28 / 110.31 | 1.275 / 1.310 |
| ss | 15.03 / 8.25 | 82.25 / 79.87 | 104.83 / 103.87 | 1.270 / 1.310 |
| ff | 10.75 / 6.97 | 99.57 / 108.68 | 108.75 / 116.14 | 1.276 / 1.310 |
| sf | 12.56 / 7.66 | 97.82 / 96.85 | 107.11 / 109.69 | 1.274 / 1.310 |
| fs | 12.71 / 7.67 | 99.36 / 97.59 | 108.65 / 110.56 | 1.274 / 1.310 |

The AC figures come from `signoff sim signoff/integ1.toml gain_ac --schematic` at commit
16c9616. Its operating point converges at every corner now. At commit 5a39191 it did not
at ff at vod = -1 V (gmin and source stepping failed, and ngspice named TOPN singular), and
on commit a3dff3e it did not either, with ngspice naming the larger CMFB bank's refresh
nodes, which floated while HOLD was low.
The sizing's settling model counts slewing and
one pole, so it reads 4 to 7 ns low; it leaves out the top-plate switch, the folding pole
and the boosters' doublet.

At ss the gain bench reads 80.45 dB at vod = -1 V against 82.25 dB from the AC bench. On
the design point of commit 5a39191 it read 81.37 dB there, with the AC bench at 82.27 dB.
Its least pair runs from vod = -1.05 V to -0.95 V, and there the input step is about
9.5 uV, of which about 0.9 uV moved between the two design points. That is below the
bench's resolution of about 5 uV, so the 1.8 dB between the two methods is listed as a
miss of the bench, and the AC bench shows the OTA's gain unchanged.

## Stability

`signoff sim signoff/integ1.toml stability --schematic` breaks each loop in a static phase
2 and reads its phase margin (loop break, the method of record), and reads each booster
loop's closed-loop peaking with a current injected at its cascode-gate pin. The figures
come from commit 16c9616.

| corner | main loop: margin at crossing | PMOS-side boosters | NMOS-side boosters | least booster by peaking |
|---|---|---|---|---|
| tt | 81.1 deg at 153.6 MHz | 52.4 deg at 239.5 MHz | 54.7 deg at 186.1 MHz | 47.3 deg |
| ss | 84.9 deg at 134.0 MHz | 53.9 deg at 211.4 MHz | 55.8 deg at 165.1 MHz | 49.3 deg |
| ff | 77.1 deg at 184.2 MHz | 51.0 deg at 270.9 MHz | 53.0 deg at 218.3 MHz | 45.6 deg |
| sf | 80.6 deg at 158.4 MHz | 50.8 deg at 244.7 MHz | 55.9 deg at 179.7 MHz | 45.0 deg |
| fs | 81.6 deg at 150.8 MHz | 54.0 deg at 232.9 MHz | 53.5 deg at 191.0 MHz | 49.7 deg |

The own rows (main loop at least 60 degrees, each booster loop at least 45 degrees) hold at
every corner by the loop break, with 17.1 degrees and 5.8 degrees to spare. On the
extracted block stability_boosters fails: there the PMOS-side booster loops keep less than
45 degrees at tt, ff and sf, while the main loop keeps more than its 60 degrees
(miss:integ1_booster_margin_extracted in signoff/pending). At ss the
peaking reads the least booster 4.6 degrees lower than the loop break (49.3 against
53.9 degrees), because a booster's closed loop is not exactly second order. The boosters'
crossings, 165 to 271 MHz, lie inside the window between the main loop's closed-loop
bandwidth and the folding pole. The sizing predicted 85 to 137 MHz, about half: it loads
each booster with the whole gate capacitance of its cascode, while the cascode's source
follows its gate and bootstraps most of it.

## Rows in mismatch samples

The project's rows in samples are rows of signoff/integ1_samples.toml, run outside CI on
the design point of commit 16c9616:

```
signoff sim signoff/integ1_samples.toml wake settle supply --schematic
```

| row (limit) | corner | samples | least | greatest | sigma |
|---|---|---|---|---|---|
| wake_in_samples (at most 300 ns) | tt | 20 | 116.6 ns | 136.7 ns | 5.0 ns |
| | ss | 20 | 125.9 ns | 175.9 ns | 17.1 ns |
| | ff | 20 | 112.0 ns | 175.9 ns | 29.9 ns |
| | ff_hot_low | 20 | 91.3 ns | 175.9 ns | 25.8 ns |
| settling_in_samples (at most 20 ns) | tt | 20 | 11.60 ns | 13.75 ns | 0.54 ns |
| | ss | 20 | 14.32 ns | 16.14 ns | 0.48 ns |
| supply_in_samples (at most 1.5 mA) | tt | 40 | 1.094 mA | 1.443 mA | 0.090 mA |

Every row holds. The supply current has the least room: 57 uA in 40 samples, while its mean
plus three sigma, 1.545 mA, lies past the row. `python3 -m gaintk.sizing.matching` works the
sigma by hand from the kit's mismatch constants (sigma of VT 3.356 mV um for nfet_01v8 with
its geometry factor, 5.856 mV um for pfet_01v8, over the square root of W L mult) and each
device's gm/ID at tt: it gives 0.095 mA (7.4 %). Three devices set the spread: the IBIAS
diode XTAIL.XR (1 um x 2, 66 % of the variance), the branch XBN1 (1 um x 4, 25 %) and the
PMOS diode XBP1 (5 um x 3, 8 %).

The bias devices were left at 1 um by 0.5 um, so that the gate lines recover quickly. By the
same hand estimate, an IBIAS unit of 1.5 um by 0.75 um would bring the sigma to about
0.06 mA but add about 0.5 pF to the IBIAS line, which charges from the rail with 10 uA
(about 35 ns more before the precharge can be released).

Until commit 60bb384 the netlists gave each device's fingers as m alone and left the kit's
mult at 1, so ngspice drew one VT for a whole instance with one finger's area. The first
schematic's spread (0.53 to 0.82 mA at tt) came from that.

## Every bench over 40 samples

`gaintk sim integ1 --corners tt,ss,ff,sf,fs --mc 40 --seed 7` ran every bench of the
schematic at the five corners, nominal and over 40 samples each, at commit 14834f7, whose
design point is that of commit 16c9616 (run 14834f7_seed7_mc40_tt-ss-ff-sf-fs, 183.8
minutes on 8 cores). The integrator's datasheet gives every row and corner of that run.
Four figures fall outside a limit, each in one sample:

| row (limit) | corner | sample | figure | spread at that corner |
|---|---|---|---|---|
| dc_gain (at least 60 dB) | ss | 1 | 58.73 dB at vod = +1.02 V | 23 samples with a figure, the next least 74.3 dB |
| supply_current (at most 1.5 mA) | ff | 1 | 1.527 mA | mean 1.297 mA, sigma 0.094 mA |
| stability_boosters (at least 45 degrees) | ff | 36 | 44.39 degrees | mean 49.9 degrees, sigma 1.9 degrees |

Sample 1 draws the most supply current at every corner, and at ss its larger overdrives
leave too little headroom at the swing's edges. The bias chain's mismatch, which sets the
supply current's spread (see Rows in mismatch samples above), sets this sample too.
Settling holds in every sample (18.14 ns at worst, sf sample 31), as do wake-up (175.9 ns),
the power-down current (0.0073 uA) and g1_error (0.0655 %).

The gain bench gives no figure in 60 of its 200 samples and the AC bench gain_ac in 42,
which the datasheet lists with their reasons. In 48 of the gain bench's, vid is still
settling onto the sample's offset at the first phase-1 sample, 15 ns after the release, so
the first pair reads a step of the wrong sign. Each of these stands in signoff/pending.

## Wake-up in mismatch samples

On the design point of commit 5a39191 the wake-up held at every corner and crossing
(225.9 ns) but not in samples. The same configuration, run in a copy of that commit,
gave:

| corner | samples past 300 ns | worst at 5a39191 | worst at 16c9616 |
|---|---|---|---|
| tt | 0 of 20 | 226.0 ns | 136.7 ns |
| ss | 3 of 20 | 350.9 ns | 175.9 ns |
| ff | 0 of 20 | 250.9 ns | 175.9 ns |
| ff_hot_low | 3 of 20 | 500.9 ns | 175.9 ns |

The worst sample at ff_hot_low of the draw that `--seed 20261221` gives (500.9 ns at
5a39191) was run again with the block's inner nets written. Two things held it back.

- **The precharge did not hold the outputs.** While PRE is high, CMC is tied to VCMR, the
  gate line of a replica of one sink, and the outputs to VCM. VCMR charges the sinks' gates
  (about 1 pF) with the replica's 20 uA, and it lagged the PMOS sources' gate line VBP1 by
  about 40 ns: VBP1 was within 8 mV of its level at 126 ns, VCMR at 333 mV of 658 mV. The
  sources then pushed their current into the outputs through the precharge switches, and
  the output common mode stood 113 mV above its settled value when PRE fell at 151.9 ns.
  The larger CMFB bank brought that to 44 mV in the one period before HOLD fell.
- **The fast bank's switches left charge on CMC.** When HOLD fell at 201.9 ns, the four
  1 um switches that join the larger bank to CMC left their channel charge there, which
  moved the output common mode by +13 to +16 mV in every sample whose outputs the
  precharge had held.

Once HOLD has fallen, only the small bank (0.05 pF) corrects the output common mode, by
about half each period. Each step of the outputs moves the floating summing nodes through
Cf, and only Cs restores their common mode, by a factor of 0.8 a period. The summing nodes
fell to 19 mV below their settled value and entered the band at 525.9 ns.

The two banks do not aim at different common modes. Both are charged to VCMR - VCM, and in
the samples whose outputs the precharge held, the output common mode at 200.9 ns (both
banks in the loop) lay within 4.1 mV of its settled value, which itself moves with mismatch
(0.841 to 0.856 V at ff_hot_low).

The mend is in the circuit:

- The CMFB reference's replica runs at twice a bias branch's current (a PMOS source of 6
  fingers, a cascode of 2 and a sink of 10), so that VCMR follows VBP1 and the precharge
  holds the outputs. This adds 20 uA to the supply current.
- The fast bank's four switches to CMC are 0.42 um wide, which about halves the kick at
  the release. Its switches to the outputs were kept at 1 um then: they hold the bank's
  refresh nodes at the outputs' level when the refresh switches open (2.05 V at fs in the
  supply bench with 0.42 um), and the charge that they leave on the outputs moves no stored
  level. They are 4 um wide since the wake-up after a short power-down (First integrator's
  layout, Wake-up after a short power-down).

On that one sample, the replica alone brought the wake-up from 500.9 ns to 225.9 ns, the
narrower switches alone to 475.9 ns, and both to 175.9 ns. These four figures come from
the sample's own deck with the netlist edited, not from a committed design point. In the
20 samples of that draw the design point of commit 16c9616 wakes in 77.2 to 175.9 ns.

## Faults

| fault (row) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| none: dc_gain (dB) | 86.02 | 80.45 | 86.02 | 86.02 | 86.02 |
| short_cascode_l: dc_gain (dB) | 86.02 | 86.02 | 86.02 | 86.02 | 86.02 |
| predicted least gain | 89.7 | 83.7 | 91.5 | 89.6 | 89.7 |
| short_cascode_l_all: dc_gain (dB) | 77.96 | 77.97 | 74.68 | 77.48 | 78.05 |
| predicted least gain | 73.0 | 70.7 | 71.5 | 72.9 | 73.2 |
| none: settling (ns) | 12.62 | 15.03 | 10.75 | 12.56 | 12.71 |
| halve_input_pair_w: settling (ns) | 14.61 | 17.55 | 12.22 | 14.48 | 14.74 |
| predicted at W/2 | 8.93 | 9.79 | 7.90 | 8.91 | 8.94 |

Runs: `signoff sim signoff/integ1.toml gain --schematic --samples 0` (and settle for the
halved pair) in a copy of the tree at commit 16c9616 with the fault's patch applied, at
every corner. No fault is caught. The main cascodes at 0.15 um leave the gain at the
bench's 86 dB floor: their boosters keep them regulated, and at the ss edge the shorter
device saturates better (Design review of the first plan, T3). Every cascode at 0.15 um
costs 2.5 dB at ss and 11.3 dB at ff against the bench's figures without the fault, the
sizing predicted the faulted gain 3 to 7 dB low, and 74.7 dB at ff is left against the 60 dB
row. The AC bench agrees with the gain bench there within 0.7 dB at vod = -1 V
(78.63 against 77.97 dB at ss, 74.72 against 74.68 dB at ff), and it finds no operating
point at tt and sf in that copy, nor at ss in the copy with short_cascode_l. The halved pair
settles in 17.5 ns at ss, under the 20 ns row. Each fault stays listed as a miss, and the
design is not weakened to catch it. signoff judges only short_cascode_l among the two
cascode faults, because only it is a [[fault]] entry of signoff/integ1.toml.

## Voltages across the devices

No device may see more than 1.95 V between two of its terminals in any bench. On the design
point of commit 5a39191 the settle bench broke that row in two places, which
`gaintk check voltages designs/integ1/benches/settle.sp` named:

- **Bottom-plate switch, g-s.** At the end of each phase a bottom plate floats together
  with its top plate for about 0.5 ns, between the fall of one switch and the rise of the
  next. The opening transmission gate, whose PMOS half is fully on with the plate at VCM +
  0.8 V, leaves its holes on the pair of plates, and then the closing top-plate switch
  draws its channel from the top plate. At tt BOTP rose from 1.70 V to 2.14 V at 26.55 ns
  (P1D's fall and P2's rise), with the gates of the NMOS halves at 0 V, and at ff to 2.25 V.
- **Top-plate switch, g-d.** In the integration phase the 1.6 V step of the bottom plate
  lifted TOPN, and the NMOS switch to SUMN, its source near VCM and its gate at VDD, was
  nearly cut off by body effect at ss and -40 C. TOPN stood at 2.21 V for several ns after
  227.0 ns, against P1 at 0 V on the gate of the switch to VCM.

The mends are in the circuit, and the bench's stimulus is unchanged:

- The top-plate switches are transmission gates, with a pfet_01v8_lvt half of 2.5 um x 16
  fingers at 0.35 um. The PMOS half conducts once a top plate rises above VCM, which is
  where the NMOS half fails. The dummies on the summing nodes have both halves as well.
- Each bottom plate carries 0.15 pF to VSS, which takes the charge of the switches while
  the plates float. In trials on the settle bench at ff with PMOS halves of the same
  width, 50 fF left 1.99 V and 0.1 pF 1.93 V.
- HOLDB ties the larger CMFB bank's refresh nodes to their charge levels once HOLD has
  fallen. With the refresh nodes floating, the bank's plates fell to -0.15 V at sf in the
  wake bench, 1.955 V across the PMOS half of a refresh switch.

The settle and weight benches before and after the mends, each from `signoff sim` with
`--schematic --samples 0` on both design points (signoff/integ1_crossings.toml in a copy of
commit 5a39191, and the runs of the sections above at commit 16c9616). top_peak_v is the
settle bench's own figure, the highest level of either top plate.

| corner | settle_ns at 5a39191 | at 16c9616 | g1_error_pct at 5a39191 | at 16c9616 | top_peak_v at 5a39191 | at 16c9616 |
|---|---|---|---|---|---|---|
| tt | 12.25 | 12.62 | 0.0086 | 0.0025 | 2.05 | 1.40 |
| ss | 14.99 | 15.03 | 0.0094 | 0.0020 | 2.11 | 1.38 |
| ff | 10.67 | 10.75 | 0.0196 | 0.0045 | 1.97 | 1.43 |
| sf | 12.12 | 12.56 | 0.0042 | 0.0016 | 1.96 | 1.40 |
| fs | 12.51 | 12.71 | 0.0027 | 0.0029 | 2.13 | 1.41 |
| ss_cold | 15.36 | 13.89 | 0.0085 | 0.0010 | 2.22 | 1.39 |
| ff_hot_low | 11.66 | 12.19 | 0.0007 | 0.0047 | 1.87 | 1.33 |
| ss_low_rc | 12.72 | 13.13 | 0.0188 | 0.0029 | 2.07 | 1.34 |
| ff_high_rc | 12.12 | 12.18 | 0.0174 | 0.0013 | 2.04 | 1.48 |

Settling moves by -1.5 to +0.5 ns, at most a tenth of the row, and faster at the slow,
cold crossing, where the PMOS halves now pass the lifted top plate's charge. g1_error
stays below 0.005 % at every corner and crossing.

`gaintk check voltages` then ran every transient bench at every corner and crossing on the
design point of commit 16c9616 (54 runs). Every run holds the row, and the largest voltage
is 1.914 V.

| bench | worst corner | device, pair | time | volts |
|---|---|---|---|---|
| gain | ff | xdut.xcbn (the bottom-plate capacitor), top-bot | 76.5 ns | 1.911 |
| settle | ff | xdut.xcbn, top-bot | 451.5 ns | 1.910 |
| supply | ff_high_rc | xdut.xbn2b.xpa, d-b | 27.2 ns | 1.914 |
| pd | ff, ff_high_rc | xdut.xbp1b.xoff.xp, g-d | 0 | 1.890 |
| wake | ff | xdut.xpair.xa, d-b | 6.1 ns | 1.914 |
| weight | ff, ff_high_rc | xdut.xbp1b.xten.xn, g-s | 0 | 1.890 |

Where a figure is 1.89 V, VDD at ff lies across a device that is off. The others exceed
VDD for a moment: a bottom plate after its switch opens, the drain of a booster's PMOS
cascode about 25 mV below VSS when the bias starts (supply, 27 ns after the request), and a
folding node about 25 mV above VDD when the clocks start in power-down (wake, 6 ns). The
least margin is 36 mV. In the supply bench at ss the small CMFB bank's plate reached
1.890 V at 126 ns, because that bench raises REQ 91.6 ns before the precharge falls, and
the outputs' common mode then rises by about 0.7 V for a period while the sinks' gates
catch up.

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

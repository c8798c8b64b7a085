# First integrator's layout

The first integrator is drawn whole from the project's primitives by `gaintk block
integ1`: 142 instances of 42 cells, placed in nine tiers and routed on met2 and met3. The
user guide page [Integrator's layout](guide/block_layout.md) describes how. Each half of the
block has its own bottom-plate capacitor, its own CMFB sense capacitor and its own CMFB
capacitors, placed as the mirror image of the other half's. The arrays shield only their
top plates, and VCM shields the summing nodes, the top plates, the CMFB's plates on CMC's
side, CMC and the bias lines, while every clock runs beside its complement and off the
tracks beside the unshielded nodes of the signal path.

Every figure of "this layout" below comes from the layout of commit 4ca39ba (the layout
that CI draws from this commit is the same) and from `signoff run signoff/integ1.toml` on
its folded extraction, on 8 cores. The figures of the first layout come from `signoff run
signoff/integ1.toml` at commit 3e56087 on a fresh build. A row or a section that names
another run says so.

![integ1 layout](integ1_layout.png)

The picture is written from build/integ1/integ1.gds through KLayout's LayoutView by
`make layout-picture` (gaintk.layout.picture).

The picture shows met2 in orange and met3 in teal. The 1,4,1,4 array sits at the bottom
with a bottom-plate capacitor on each side, the sampling switches above it, then the input
pair with the cascodes and the boosters' pairs, the sinks, the sources, and the tail with
the bias branches and a CMFB sense capacitor at each end. The CMFB's switches, its larger
bank's capacitors and its small bank's capacitors follow at the top, one array of each for
each half. The VSS spine runs up the left side and the VDD spine up the right side, with a
strap of each supply in turn between the tiers.

## Size and wiring

| Figure | First layout | This layout |
|---|---|---|
| area | 150,833 um2 (385.6 um by 391.2 um) | 159,013 um2 (421.6 um by 377.2 um) |
| routed nets | 107 | 107 |
| routed wire | 30.4 mm | 37.6 mm |
| wiring capacitance, extracted | 6,876 fF | 7,358 fF |
| draw, route and write | 20.6 s, two routing passes | about 26 s at commit 5f16b54, one routing pass |

| Net | Route, um, first layout | Route, um | Load, fF, first layout | Load, fF |
|---|---|---|---|---|
| SUMP, SUMN | 149.2, 145.2 | 149.2, 145.2 | 150.3, 159.6 | 153.7, 162.4 |
| TOPP, TOPN | 106.4, 102.9 | 106.4, 102.9 | 91.5, 102.7 | 91.7, 102.5 |
| BOTP, BOTN | 222.6, 460.9 | 143.3, 146.3 | 106.1, 130.6 | 90.5, 81.1 |
| INP, INN | 98.8, 98.8 | 113.8, 113.8 | 21.8, 22.0 | 25.8, 25.7 |
| OUTP, OUTN | 811.6, 629.1 | 653.5, 651.1 | 278.5, 263.4 | 241.7, 235.9 |
| FOLDP, FOLDN | 158.2, 155.8 | 155.8, 153.3 | 150.3, 150.0 | 149.1, 149.4 |
| CMC | 613.4 | 463.6 | 194.7 | 199.7 |
| IBIAS | 622.0 | 615.2 | 176.4 | 212.9 |

## Where the load lies

`python -m gaintk.sim.breakdown` extracts every placed cell on its own with Magic's
settings of the block's extraction and gives its capacitances the nets of the instance.
What the capacitor arrays hold, what the transistor primitives hold and the rest, which
lies in the routes, the straps and between them and the cells, are given in fF.

| Net | Counterpart | First layout: arrays, primitives, routes | This layout: arrays, primitives, routes |
|---|---|---|---|
| OUTP | all | 118.7, 55.3, 104.4 | 89.4, 57.9, 94.3 |
| OUTP | VCM | 85.0, 1.2, 17.7 | 36.1, 1.2, 14.3 |
| OUTP | VSS | 32.3, 3.8, 45.3 | 33.6, 4.5, 33.9 |
| OUTP | FOLDP | 0, 25.4, 3.0 | 0, 25.4, 4.3 |
| OUTN | all | 117.7, 55.3, 90.4 | 86.9, 57.9, 91.0 |
| OUTN | VCM | 82.8, 1.2, 11.6 | 35.7, 1.2, 9.0 |
| SUMP | all | 80.4, 37.5, 32.4 | 80.4, 40.3, 33.0 |
| SUMP | VCM | 76.8, 0.4, 20.6 | 76.8, 2.5, 20.9 |
| SUMP | TOPP | 0, 16.2, 2.9 | 0, 16.2, 2.8 |
| SUMN | all | 89.7, 37.5, 32.3 | 89.7, 40.3, 32.4 |
| TOPP, TOPN | all | 27.3 and 39.0, 42.9, 21.3 and 20.8 | 27.3 and 39.0, 42.9, 21.4 and 20.7 |

The outputs' load sat in the 1,4,1,4 array's SH shields between the bottom-plate tracks
and buses (85 fF to VCM) and in the long route to the sense capacitors, which shared one
array on the right. The array now shields only its top plates (CapArray's `shields =
"top"`), which takes each output from 105.3 fF to 80.4 fF in the array alone, and each
output has its own sense capacitor near the CMFB's switches. The summing nodes' load lies
in the top-plate shields of the array (77 fF to VCM), which keep every signal coupling off
them; the 8 um HOLD switches add 2.8 fF to each in the primitives. The cascode's straps give each output 25.4 fF to its folding
node.

## Couplings

`gaintk report couplings` judges three limits on the extraction (`make check-couplings`
in CI).

| Limit | First layout | This layout |
|---|---|---|
| net coupling of each phase onto CMC and each CMC-side plate, < 0.25 fF | 5.43 fF (DN onto FTBP), and 4.07 fF (P1B onto CTBN) | 0.105 fF (P2 onto CTAP) |
| signal couplings onto each half's top plate and summing node, <= 0.1 % of g1 | 0.027 % (0.141 % by magnitude) | 0.0037 % (0.0947 % by magnitude) |
| DP against DN onto each top plate, < 0.25 fF | 0 fF | 0.040 fF (DPB against DNB onto TOPN) |

The signal couplings are summed as they move g1 = Cs/Cf: a coupling in parallel with Cs
raises g1 by 0.2 % a fF, one in parallel with Cf lowers it by 0.05 % a fF, and one from the
other half counts against its own. Magic counts met4 over met3 inside each unit's capm
(0.23 fF a unit), which lies alike in Cs and Cf and cancels in the ratio, and which makes up
0.09 % of the sum by magnitude.

## Rows on the extracted netlist

| Row | Limit | Corner | First layout | This layout | Schematic |
|---|---|---|---|---|---|
| settling | <= 20 ns | tt | 17.90 (17.15) | 16.11 | 12.57 |
| | | ss | 20.88 (19.60) | 18.49 | 14.89 |
| | | ff | 16.78 (13.89) | 12.81 | 10.74 |
| | | sf | 17.87 (17.32) | 16.11 | 12.40 |
| | | fs | 17.86 (16.98) | 16.14 | 12.70 |
| supply_current | <= 1.5 mA | tt, ss, ff, sf, fs | 1.278, 1.269, 1.276, 1.277, 1.275 | 1.275, 1.268, 1.275, 1.274, 1.274 | 1.275 at tt |
| pd_current | <= 5 uA at 27 C | worst, ff | 0.0064 | 0.0064 | 0.0065 |
| wake | <= 300 ns, 20 samples at tt | worst | no figure in any sample | 166.9 (sample 19), 140.1 at best | 225.2 (sample 5 of 10) |
| wake_corners | <= 300 ns at every corner | tt, ss, ff, sf, fs | | 152.7, 225.2, 143.8, 155.9, 150.2 | 124.4, 150.2, 117.7, 127.7, 120.9 |
| wake_release | <= 300 ns, PRE released earliest and latest | ss, ss 1.71 V -40 C, ff 1.89 V 85 C | | 233.9 (ss, earliest) | |
| wake_restart | <= 300 ns after a short power-down | ss 1.71 V -40 C | | 119.65, 108.37 | |
| g1_error | <= 0.2 %, 20 samples at tt | worst | 0.045 | 0.166 (sample 16) | 0.059 (sample 9 of 10) |
| g1_error_corners | <= 0.2 % at every corner | worst | | 0.160 (ff) | 0.0049 (ff) |
| dc_gain | >= 60 dB | every corner | no figure | 86.05 at fs, no figure at the others | 86.02, the floor |

The schematic's column comes from the nominal runs and the 10 samples at each corner of
`gaintk sim integ1 --corners tt,ss,ff,sf,fs --mc 10 --seed 7` at commit 4ca39ba, which
writes the datasheet. The figures of the first layout in brackets are its settle
waveforms read again by today's post script, which takes the final value 0.5 ns before
phase 2 falls. The rows wake_release and wake_restart are judged by `make wake-release`
and `make wake-restart`.

g1_error has less room than on the layout of commit 5f16b54, where it read 0.063 % at worst
in the 20 samples and 0.0234 % at fs: cs_cf at tt is 0.25032 against 0.24994. The new
devices do not cause it. Copies of this extraction with the summing nodes' HOLD switches
back at 1 um, or with the larger bank's switches to the outputs back at 1 um, read cs_cf
0.25032 at tt both, and g1_error 0.1283 and 0.1281 % against 0.1281 %, so it comes with the
re-routing around the wider cells, although the couplings that `gaintk report couplings`
sums moved g1 by less (0.0037 % net).

### Settling

The settle post script took its final value at the last sample at which phase 2 was at
90 % of its high level, which already lies on the falling edge. On the first layout's
extraction at ss vod stays at 800.205 mV from 420 ns to 450.80 ns, and the sample at
450.809 ns (p2 at 91 % and falling) reads 800.682 mV, so the band was centred 0.48 mV off
the settled value. Read 0.5 ns before that sample, the same waveform settles in 19.60 ns
instead of 20.88 ns.

The settle bench at ss was then run on copies of the first layout's extraction with
capacitances scaled, and read the same way.

| Copy of the first layout's extraction | settle_ns at ss |
|---|---|
| unchanged | 19.60 |
| the outputs' wiring at 55 % | 19.09 |
| and the summing nodes' and top plates' at 70 % | 18.89 |
| the outputs' at 45 % and the summing nodes' and top plates' at 50 % | 18.65 |
| the CMFB's wiring removed | 18.85 |
| the sense capacitors at 50 fF (schematic alike) | 19.36 |
| the small bank's capacitors at 25 fF (schematic alike) | 18.89 |

A relayout of this kind alone would leave little room at ss, and one run showed why: with
the arrays reworked and the clocks routed along their complements (an intermediate layout
that was not committed, with no bias line shielded), settling rose to 21.71 ns at ss, because P1 and P2 then
coupled 9.4 fF and 4.8 fF net onto IBIAS, whose kick changes every branch current during
the step. In a copy of that extraction with the clocks' couplings onto IBIAS removed
(17.8 fF) the bench reads 18.49 ns, and with those onto every bias line removed 18.47 ns,
while removing them from the outputs, the folding nodes, the sinks and the cascode gates
leaves 21.72 ns. IBIAS and the other bias lines are therefore shielded, and the net
coupling of each phase onto them is now 0.11 fF at most on IBIAS and 0.45 fF at most on
the others. The CMFB's capacitors keep their values.

### Wake-up

On the first layout's extraction the output common mode stood 45 to 55 mV higher at the
ends of phase 1 than at the ends of phase 2 in the 20 samples at tt, read 0.5 ns before
each edge (wake bench, `signoff run` at 3e56087). Copies of that extraction were run
through the wake bench at tt (`signoff sim signoff/integ1.toml wake --corner tt`, 20
samples each, read at the edge as the post script then did).

| Copy of the first layout's extraction | Step between the phase ends, nominal | 20 samples |
|---|---|---|
| unchanged | +47.8 mV, no figure | +43.0 to +53.0 mV, no figure in any |
| the phases' couplings onto CMC and its side of the switched capacitors removed | +31.1 mV, no figure | +26.5 to +36.4 mV, no figure in any |
| the plates' capacitance to ground equalised | +48.2 mV, no figure | +43.5 to +53.2 mV, no figure in any |
| the phases' couplings onto CMC's side and onto the bias lines removed | -2.4 mV, 225.9 ns | -3.2 to -1.7 mV, 225.9 to 325.9 ns |

Equal plates change nothing. The couplings onto CMC's side (P1B onto CTBN 4.16 fF and P2
onto CTBP 2.06 fF above all) take about 17 mV, and those onto IBIAS (P2B 9.04 fF against
1.87 fF from P2) and the other bias lines take the rest. The schematic shows -3.7 mV read
at the edge and -0.3 mV read 0.5 ns before it, because the falling edge of phase 2 kicks
the outputs' common mode by about 3.5 mV, so the phase ends are now read 0.5 ns before the
edge.

On this layout the step is -1.41 to -0.15 mV in the nominal run and the 20 samples at tt,
within 2 mV, and every sample wakes within its row. An intermediate layout with IBIAS shielded but not the
other bias lines (not committed) gave 5.5 mV at tt, and 0.8 mV in a copy of its extraction
with the clocks' couplings onto the other bias lines removed, which is why they are
shielded.

### Wake-up wherever the request falls

The sequencer releases PRE on the first phase 1 that comes t_bias or more after the request,
so between t_bias and t_bias plus one period after it. The sources' gate line VBP1 carries
about 170 fingers of 5 um and is pulled down from VDD by one 20 uA branch, and VBN2, R4,
VCMR and the boosters start only once it is down. On the extraction of commit 5f16b54 the
boosters' outputs leave their power-down rails by 0.3 V 93.8 to 136.4 ns after the request, and every
bias line is within 50 mV of its settled level 101.4 to 143.2 ns after it, at tt, ss and ff,
each at 1.71 V and 1.89 V and at -40 C and 85 C, and at ss and ff with the other res and
cap. The slowest is ss at 1.71 V and 85 C (VBN2 last), so t_bias is 160 ns, which leaves
17 ns before the earliest release. These figures come from a copy of the wake bench that
writes the inner nets, run through `signoff sim` with REQ at 41.4 ns, 41.7 ns and 25 ns. The
design point's prediction bias_lines_ns reads 100.1 ns at ss.

| Where PRE is released (REQ) | ss | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C |
|---|---|---|---|
| earliest, 160.4 ns after it (41.4 ns) | 233.9 ns | 158.9 ns | 151.5 ns |
| latest, 210.1 ns after it (41.7 ns) | 208.6 ns | 158.6 ns | 151.5 ns |
| the bench's own place, 176.8 ns after it (25 ns) | 225.2 ns | 175.2 ns | 151.5 ns |

These figures come from `make wake-release` at commit 4ca39ba, which judges the three
columns of the table, while `signoff run` judges the bench's own place at every corner. The
wake-up at ss with PRE released earliest has the least margin. In a study of the wake bench
on this extraction at 17 conditions (tt, ss and ff at 1.71 V and 1.89 V and at -40 C and
85 C, ss at 1.71 V and 85 C with low res and cap, ff at 1.89 V and -40 C with high res and
cap, and tt, sf and fs at 1.8 V and 27 C), with the request at 41.4 ns, 41.7 ns and 25 ns,
the wake-up takes 143.8 to 233.9 ns (34 runs at the two places and 19 at the bench's own
place, which adds the corners ss and ff; `signoff sim` on a copy of signoff/integ1_wake.toml
with those corners, kept under build/ and not committed).

### Wake-up after a short power-down

The bench wake_restart starts the block biased with a 0.4 V differential input and a
first-order loop's bits, lets REQ fall 5 ns into the fourth period and rise again at
t_req, and times the wake-up from that second request. The row wake_restart judges it at
ss devices with 1.71 V and -40 C with the request at 305.6 ns and 341.9 ns: 119.65 ns and
108.37 ns (`make wake-restart` at commit 4ca39ba).

Until HOLD falls, the integrator already steps while the larger CMFB bank is in the loop.
That bank reaches each output through an NMOS switch gated by HOLD, and at this corner an
output above the common mode left a 1 um switch little overdrive, so the bank sensed too
low a common mode and left the outputs' common mode 10 to 22 mV high when HOLD fell; the
layout of commit 74cb694 woke in 319.64 ns and 308.31 ns. Those switches are now 4 um wide
and the summing nodes' HOLD switches 8 um, so that the steps' charge mostly flows to VCM.
The attempts that led there are in Attempts at wake_restart.

| Study on this extraction, 17 conditions as above | runs | wake-up |
|---|---|---|
| request at 291.7, 305.6 and 341.9 ns (PRE 209.9, 196.0 and 209.7 ns after it) and at 455.6 ns (a power-down of 300 ns) | 68 | 79.8 to 133.5 ns |
| the same at 291.7 and 305.6 ns with the input's sign and the bits reversed | 34 | 79.7 to 133.5 ns |

The slowest is ss at 1.71 V and -40 C each time.

### Gain

The gain bench dwells 500 ns at -1.05 V after the descent, then walks the staircase with a
quiet period after every step, and refuses a pair whose quiet neighbour drifts by more than
1 uV (user guide page [Post scripts](guide/post_scripts.md)). On the schematic at ss it
reads 86.02 dB, its floor, at every corner, and its run takes 58 to 65 s at ss on one
thread (25 to 33 s before), and 63 to 68 s on the first layout's extraction (26 to 33 s
before).

On this layout's extraction it gives 86.05 dB at fs and no figure at the other corners.
At tt pair 20 (vod 0.970 V to 1.070 V) is refused because vid rises with vod, by 5.6 uV,
and at ss, ff and sf the quiet period beside pair 20, 5 and 1 drifts by 1.95, 1.53 and
1.51 uV. On the layout of commit 5f16b54 the same bench read 86.03 dB at fs, vid rising by
5.0 uV at tt pair 0, and drifts of 1.35, 1.82 and 1.22 uV. The summing
nodes ring at about 200 MHz after the first kick of each phase and decay by about 0.3 a
period at ss, so a reading at the end of phase 1 still carries several uV of ring.

| Gain bench at ss, each copy of the extraction of commit 21c5214 | first kick | largest vid 8 to 12 ns into phase 1 | 18 to 22 ns in |
|---|---|---|---|
| unchanged | -7.6 mV | 365 uV | 34 uV |
| the folding nodes' wiring removed | -7.6 mV | 61 uV | 1.9 uV |
| the cascode gates' wiring removed | -8.9 mV | 1054 uV | 278 uV |
| the outputs' wiring removed | -4.4 mV | 233 uV | 24 uV |
| the layout of commit 5f16b54, unchanged | +3.2 mV | 286 uV | 26 uV |
| schematic (commit c0ee243) | -0.7 mV | 9 uV | 0.4 uV |

The folding nodes' 150 fF (123 fF of it inside the primitives' straps) set the main loop's
damping, as they did on the first layout. dc_gain stays open in signoff/pending with this
cause, and the stability rows, which the extraction issue turns into rows of the block, are
where it is judged next.

## Sign-off

| Check | Result | Time |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation | see the CI run |
| LVS | every device and port matches | see the CI run |
| extraction (parasitics "c") | 7,358 fF of wiring | see the CI run |
| layout check of every placed primitive (`make check-integ1`) | 42 cells pass | |
| couplings (`make check-couplings`) | the three limits hold | |

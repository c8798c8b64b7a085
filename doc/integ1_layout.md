# First integrator's layout

The first integrator is drawn whole from the project's primitives by `gaintk block
integ1`: 138 instances of 40 cells, placed in nine tiers and routed on met2 and met3. The
user guide page [Integrator's layout](guide/block_layout.md) describes how. Every figure
below comes from the layout of commit ab8dd8d, and from `signoff run
signoff/integ1.toml` at that commit (6 cores) unless a row names another run.

![integ1 layout](integ1_layout.png)

The picture is written from build/integ1/integ1.gds through KLayout's LayoutView by
`make layout-picture` (gaintk.layout.picture).

The picture shows met2 in orange and met3 in teal. The 1,4,1,4 array sits at the bottom,
its P half's buses running out on its left and its N half's on its right, with the
bottom-plate and CMFB sense capacitors beside it, the sampling switches above it,
then the input pair with the cascodes and the boosters' pairs, the sinks, the sources, the
tail with the bias branches, the CMFB switches, and the CMFB capacitors at the top. The
VSS spine runs up the left side and the VDD spine up the right side, with a strap of each
supply in turn between the tiers.

## Size and wiring

| Figure | Value |
|---|---|
| area | 150,833 um2 (385.6 um by 391.2 um) |
| routed nets | 107 |
| routed wire | 30.3 mm |
| wiring capacitance, extracted | 6,876 fF |
| devices in the extracted netlist | 1,366 fingers, folded into 213 instances |

The routes of the differential path and their extracted load are given below.

| Net | Route, um | Load, fF | VCM shield on both sides |
|---|---|---|---|
| SUMP, SUMN | 149.2, 145.2 | 150, 160 | 67 %, 69 % |
| TOPP, TOPN | 106.4, 102.9 | 92, 103 | 62 %, 60 % |
| BOTP, BOTN | 222.6, 460.9 | 106, 131 | |
| INP, INN | 98.8, 98.8 | 22, 22 | |
| OUTP, OUTN | 811.6, 629.1 | 279, 263 | |

INP and INN, GCP1 and GCP2, and GCN1 and GCN2 are drawn as mirror images. The bottom-plate
capacitors of both halves share one array left of the axis, so BOTN runs further than
BOTP, and the CMFB sense capacitors share one right of it.

The coupling that sets the weight error stays small: 0.26 fF between TOPP and BOTP and
0.33 fF between TOPN and BOTN, against Cs = 0.5 pF, and 1.08 fF between each summing
node and its output, against Cf = 2 pF. The couplings of SUMP to TOPP and of SUMN to TOPN
(19.1 fF each) lie mostly in the array, whose top-plate buses run side by side, and they
carry no charge, because the two nodes are joined in phase 2 and both sit at VCM in
phase 1. Before the top plates were shielded and the probed nodes labelled on their own
routes, 22 fF between TOPP and BOTP gave a weight error of 6.06 % (signoff run of the
layout of commit 0fc1427).

## Sign-off

| Check | Result | Time |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation | 18.3 s |
| LVS | 351 devices and 35 ports match | 10.7 s |
| extraction (parasitics "c") | 6,876 fF of wiring | 9.9 s |
| layout check of every placed primitive (`make check-integ1`) | 40 cells pass | 2.4 s |
| draw, route and write (`make bench-draw`) | | 20.6 s on an idle core (commit 14fa0a1) |

## Rows on the extracted netlist

The benches run on the folded extraction (build/integ1/integ1_folded.spice) at the five
corners.

| Row | Limit | Extracted | Schematic |
|---|---|---|---|
| dc_gain | >= 60 dB | no figure at any corner | 80.4 dB at ss |
| settling | <= 20 ns | 20.88 ns at ss, 16.8 ns at best | 15.0 ns at ss |
| supply_current | <= 1.5 mA | 1.278 mA at tt | 1.276 mA |
| wake | <= 300 ns | no figure in the 20 samples at tt | 150.9 ns |
| pd_current | <= 5 uA | 0.0064 uA at ff | 0.0065 uA |
| g1_error | <= 0.2 % | 0.045 % at tt, 20 samples | 0.061 % |

The gain bench reads the first step of its staircase while the summing nodes are still
settling from the release, so its first pair has the wrong sign at every corner. The
settling row misses by 0.88 ns because of the load of the long output routes and of the
summing nodes. The settle bench, run by hand at ss on the extraction of commit 14fa0a1
with parts of the wiring capacitance left out, shows where the time goes.

| Wiring left out | settle_ns at ss |
|---|---|
| none | 20.71 |
| the outputs' | 18.78 |
| the summing nodes' and top plates' | 19.85 |
| the boosters' and cascode gates' | 20.78 |
| the folding nodes', sinks' and tail's | 20.63 |
| all | 15.65 |

In the wake bench the output common mode alternates by 56 mV between the two phases, so
it never stays within its 10 mV band. The CMFB's 50 fF switched capacitors carry 46 to
66 fF of wiring on each plate, unequal between the groups switched in the two phases, and
its sense node 195 fF against its two 0.1 pF sense capacitors, because the CMFB's switches
and capacitors sit in the top tiers and the sense capacitors beside the array at the
bottom. These rows stay in signoff/pending with their causes.

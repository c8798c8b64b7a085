# Integrator's layout

`gaintk block integ1` draws the first integrator whole from the project's primitives. It
reads the rendered schematic, gives every device to a primitive, places the primitives from
a fixed floorplan, routes every net on met2 and met3, and labels every port of the
schematic on the top cell. The layout is written to build/integ1/integ1.gds beside the
schematic, together with integ1.toml, which declares each placed cell's guard rings and
dummies for the layout check.

```
gaintk block integ1 --fs 20e6 -o build/integ1
gaintk check layout build/integ1/integ1.gds
```

## Devices and primitives

Every device of the schematic is drawn by a primitive and placed as an instance.

| Schematic | Primitive |
|---|---|
| input pair, the boosters' pairs | DiffPair, common centroid |
| tail, sources, sinks, the boosters' mirrors | Mirror |
| cascodes, bias branches, enables, the boosters' other devices | Transistor |
| sampling, reset, CMFB and enable switches | Switch |
| the 1,4,1,4 array (XCAPS) | CapArray of the schematic, the N half's buses run out on the right |
| CMFB, sense and bottom-plate capacitors | CapArray, one group for each capacitor, one array for each half |

Transistor draws one device of any number of fingers in a row with its dummies and guard
ring, from the same row kernel as the other primitives. Its ports are D, G, S and B. The
boosters are opened, so that each of their devices is placed as its own instance. The MIM
capacitors of the CMFB and the bottom plates are gathered into four cells, each with a ring
of dummy units, and each half of the block places its own instance of each cell, the N
half's as the mirror image of the P half's.

| Cell | Instances | Capacitors |
|---|---|---|
| integ1_cb | XCAP_BP, XCAP_BN | the bottom-plate capacitor of each half (XCBP, XCBN) |
| integ1_cc | XCAP_CP, XCAP_CN | the CMFB's sense capacitor of each output (XCC1, XCC2) |
| integ1_cs | XCAP_SP, XCAP_SN | the small bank's two switched capacitors of each half |
| integ1_cf | XCAP_FP, XCAP_FN | the larger bank's two switched capacitors of each half |

Every array of the block is drawn with `shields = "top"`: its top plates (the summing
nodes, the sampling capacitors' top plates, CMC and the CMFB's plates on CMC's side) keep
their SH shields, and its bottom plates, which are all driven nodes, carry none.

## Floorplan

The instances sit in nine tiers, from the capacitor array with the two bottom-plate
capacitors beside it at the bottom, through the sampling switches, the OTA and its bias
(with the two sense capacitors at the outer ends of the bias tier, below the CMFB's switches
that reach the outputs) to the CMFB's switches and its capacitors at the top. A tier holds the instances that sit on the block's axis and then
pairs placed outward from them: the first of a pair left of the axis as drawn, the second
mirrored to the right. The two halves of the differential path are therefore mirror
images. Tiers are 12 um apart, for the met3 tracks between them, and neighbours in a tier
are 4.2 um apart, or 15 um beside a capacitor array, whose buses run out on one side.

## Routing

The block's router works on a track grid of 0.6 um columns and 0.5 um rows, the pitch of
the primitives' met2 tracks. met2 runs vertically and met3 horizontally, and a via2 joins
them where a route turns. A step across a layer's direction costs four steps along it, so
that a route takes one only to leave a track or to pass a crowded spot. A met3 wire keeps
the rows and columns beside it clear of other nets, and a met2 wire the rows above and
below it, so that every wire keeps the kit's spacing.

Each met2 track of a primitive leaves its cell through an escape: a via2 on the track and
met3 straight out of the cell to the first free row. The escapes are kept for their nets
before any net is routed. A capacitor array's buses are run out 3 um past its edge, where
the routes land. No route runs through a primitive on met2, and none runs over a
capacitor array at all.

Nets are routed one after the other, each as a tree grown terminal by terminal with A*.
The order is fixed: the shielded nets first (the summing nodes, the top plates, the CMFB's
plates on CMC's side, CMC and the bias lines), then VCM, the rest of the differential path
and the CMFB's other plates, the supplies, the other nets in name order, and the clocks last,
each followed by its complement. A net of the N half is
drawn as the mirror image of its P net where every mirrored node is free, and is routed on
its own where it is not. When a net cannot be routed, it is moved forward with its
partner, just behind the shielded nets and VCM, which keep the first tracks, and every net
is routed again, four times at most. The block routes in one pass today. A net that still
fails is named, and no layout is written.

### Shields

VCM follows the shielded nets at once. It takes every free track beside them (met3 two rows
from their met3, met2 one column from their met2) and joins each such shield to its own
route. No other net's met3 runs over a top plate's bus run-out. The shielded nets are those
that a clock must not reach:

| Nets | Why |
|---|---|
| SUMP, SUMN, TOPP, TOPN | the charge that sets g1 |
| CTAP to CTBN, FTAP to FTBN, FTRAP to FTRBN, CMC | a clock's charge on them moves the output common mode, about 7 mV a fF |
| IBIAS, VBP1, VBP2, VBN2, PR, R4, VCMR | a clock's charge on them moves every branch current for a few ns |

### Clocks

Each phase is routed with its complement right after it (HOLD and HOLDB, P1 and P1B, P1D
and P1DB, P2 and P2B, DP and DPB, DN and DNB, EN and ENB). A step of the complement onto a
track beside the phase's own route costs a quarter of a plain step, so that the complement
follows the phase wherever the grid leaves room, and a net that both pass couples to the
two of them alike, so that their opposite swings cancel there. A step of any clock onto a
track beside an output, a folding node, a sink, a cascode gate or a bottom plate costs five
plain steps, because those nodes carry no shield (it would only load them) and a clock beside
one of them kicks the two halves apart.

### Supplies

Each channel between two tiers holds a met3 strap, VSS and VDD in turn, so that every
tier has a strap of each supply beside it. The VSS straps meet a met2 spine on the block's
left side and the VDD straps one on its right side, where the supply pins sit. Each supply
terminal of a primitive is joined to the nearest strap that a route reaches. The block
draws at most 1.5 mA, and the widths follow the kit's current densities.

| Part | Width | Carries |
|---|---|---|
| spine, met2 at 2.8 mA/um | 2.7 um | 7.5 mA |
| strap, met3 at 6.8 mA/um | 1.66 um | 11 mA |
| crossing, via2 at 0.48 mA a via | 20 vias or more | 9.6 mA |

## Pins

| Ports | Where |
|---|---|
| INP, OUTP | left edge, met3, at the row nearest their cells |
| INN, OUTN | right edge, met3, at the same rows |
| VSS, VDD | top of their spines, met2 |
| VREFP, VREFN, VCM, IBIAS, EN, ENB, PRE, HOLD, HOLDB and the clocks | top edge, met3 |
| SUMP, SUMN, TOPP, TOPN, BOTP, BOTN, GCP1, GCP2, GCN1, GCN2 | on their own route inside the block |

The summing nodes, the plates and the cascode gates are ports only so that benches and
faults can probe them, so they carry their label on their own metal and no wire runs out
to the edge to load them. The block refuses to draw when its pins differ from the
schematic's ports.

## Checks

`gaintk check layout build/integ1/integ1.gds` checks every placed cell against its own
declaration in integ1.toml, and fails when a placed cell has no declaration, when a
declared cell is not placed, or when the top cell draws poly of its own. signoff judges
the layout's DRC and LVS and extracts it. `make integ1-extracted` folds the parallel
fingers of the extracted netlist into one instance each (`python -m gaintk.sim.fold`),
which is the netlist that the benches of signoff/integ1.toml run on.

## Limits

- A net of the N half is drawn as its P net's mirror image only where both halves' cells
  are mirror images. The centre cells (the input pair, the sinks, the sources and the tail)
  carry the two halves' tracks at different heights, and the 1,4,1,4 array runs the two
  halves' tracks in different channels, so the summing nodes, the top plates, the outputs
  and the folding nodes are routed each on its own.
- A shield is drawn only where a free track lies beside the shielded net, and a complement
  runs beside its phase only where such a track is free.
- The router is written in Python and takes about 25 s for the block in one pass.

# Drawing primitives

The example primitives are drawn from the command line as follows:

```
gaintk prim pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 -o build/prims
gaintk prim mirror --dev pfet_01v8 --ratio 1:4 --guard nwell -o build/prims
gaintk prim switch --kind tgate --ndev nfet_01v8_lvt --wn 2.5 --ln 0.15 --pdev pfet_01v8_lvt --wp 5 --lp 0.35 --fingers 4 --dummies 1 -o build/prims
gaintk prim caparray --dev cap_mim_m3_1 --unit-pf 0.5 --groups 1,4 --centroid -o build/prims
gaintk prim guardring --guard psub --width 10 --height 6 -o build/prims
```

Every command can also be run as `python3 -m gaintk ...`. A bad parameter exits with
status 2, names the parameter and writes nothing.

In a script the same pair is written like this:

```python
from gaintk.prim import CapArray, DiffPair, GuardRing, Mirror, Switch

DiffPair(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2).write("build/prims")
```

`write` places CELL.gds, CELL.spice and CELL.toml in the folder. CELL.toml holds the
declared parameters, from which the layout check takes the ring type and the number of
dummies. A wrapper cell that you check on its own needs a CELL.toml of its own with
`guard` and `dummies`. The netlist is rendered from the parameters alone, never from the drawn shapes,
so LVS compares two independent descriptions.

## DiffPair

| parameter | values | meaning |
|---|---|---|
| dev | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | device type |
| w | um per finger, inside the PDK's model bins | finger width |
| l | um, inside the PDK's model bins | gate length |
| fingers | 1 or more per device, as the pattern allows | fingers of each device |
| pattern | ABBA or ABAB | placement of the two devices |
| dummies | 0 or more per row end | dummy gates at each end of the row |

In pattern ABBA the devices are built from units of two fingers around a shared drain,
placed in A B B A order, so the number of fingers must be a multiple of 4. Successive
periods alternate between ABBA and BAAB, so that with a multiple of 8 fingers each
device takes one end of the row and both see the same distances to the diffusion edges.
With an odd multiple of 4 fingers (4, 12, 20 and on) device A takes both ends, which is
listed in signoff/pending. In pattern
ABAB the units are interdigitated, and the number of fingers must be even. Note that
ABAB is not common-centroid: the centroid of A lies one unit to the left of that of B,
so a linear gradient along the row leaves an offset that ABBA cancels. Dummies sit
on their own diffusion, with gate, source and drain tied to the bulk rail.

| port | net |
|---|---|
| DA | drain of device A |
| DB | drain of device B |
| GA | gate of device A |
| GB | gate of device B |
| S | common source |
| B | bulk, guard ring and dummies |

### Layout of a pair

The row is placed inside its guard ring, with the gate tracks above it and the source
and drain tracks below it, all on met2. From the row down, the tracks are S, DA, DB and
a second S, so that DA and DB have the same neighbours. Every drain strip runs down to
the DB track, whichever track it is connected to, so that both drains cross the same
wires. Above the row, GA and GB lie between two bulk shields tied to the ring for the
same reason. The pair's own rows in signoff/prims.toml hold the extracted drain and gate
capacitance of the two sides within 1 % of each other at every corner. The benches that
measure them are in designs/prims/benches.

## Mirror

A current mirror is drawn from two-finger units of one device, each unit around its own
drain strip, with all gates on G:

```
gaintk prim mirror --dev pfet_01v8 --ratio 1:4 --guard nwell -o build/prims
```

The N reference units are spread evenly among the M output units, symmetrically about the
middle of the row, so a 1:4 mirror reads O O R O O and a 2:4 mirror O R O O R O. The
reference and the output share their centroid unless N is odd and N + M is even (1:3,
3:1), where no symmetric placement exists and the reference sits half a unit off the
middle. The gate is a pin of its own, so you tie G to DR at the level above for a diode
reference, or drive it from a bias line. Below the row the tracks are S, DR, DO and a
second S, as in the pair.

| parameter | values | meaning |
|---|---|---|
| dev | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | device type |
| w, l | um, inside the PDK's model bins | finger width and gate length |
| ratio | N:M, two positive integers | reference units to output units, two fingers each |
| guard | psub for NMOS, nwell for PMOS | guard ring, taken from the device when omitted |
| dummies | 0 or more per row end | dummy gates at each end of the row |

| port | net |
|---|---|
| DR | drain of the reference |
| DO | drain of the output |
| G | common gate |
| S | common source |
| B | bulk, guard ring and dummies |

The bench designs/prims/benches/mirror_match.sp feeds the example mirror's reference with
the block's 10 uA as a diode, holds the output at the reference's drain voltage and
prints the error of the output current against 40 uA. Its row mirror_ratio_mismatch in
signoff/prims.toml holds 3 sigma over 20 mismatch samples at tt within 10 %, the accuracy
that the bias lines of the integrator may assume. The example's units of 2/1 um run at
a source-gate voltage of 1.24 V at tt (`signoff sim signoff/prims.toml mirror_match
--schematic`), so a mirror for the integrator's bias will need wider units where the
rails leave less headroom.

## Switch

A switch is an NMOS device, a PMOS device or a transmission gate of both, with `fingers`
gates between alternating A and Z strips:

```
gaintk prim switch --kind tgate --ndev nfet_01v8_lvt --wn 2.5 --ln 0.15 --pdev pfet_01v8_lvt --wp 5 --lp 0.35 --fingers 4 --dummies 1 -o build/prims
```

In a transmission gate the NMOS row sits in a p-tap ring and the PMOS row to its right in
an n-tap ring in its own n-well, and the A and Z tracks run below both rows through both
rings. Each ring carries its own bulk pin, so that the n-well can go to VDD and the
substrate ring to ground. An `nmos` switch takes only ndev, wn and ln, and a `pmos`
switch only pdev, wp and lp. The other side's parameters are then neither checked nor
written to CELL.toml. Use nfet_01v8_lvt for switches whose terminals sit near VCM, because
a plain nfet_01v8 there is slow at ss and -40 C.

| parameter | values | meaning |
|---|---|---|
| kind | nmos, pmos, tgate | devices of the switch |
| ndev, wn, ln | an NMOS device of the kit, W and L in its bins | NMOS device, um per finger |
| pdev, wp, lp | a PMOS device of the kit, W and L in its bins | PMOS device, um per finger |
| fingers | 1 or more per device | gates of each device |
| dummies | 0 or more per row end | dummy gates at each end of each row |

| port | nmos and pmos | tgate |
|---|---|---|
| A, Z | switched terminals | switched terminals |
| G | gate | NMOS gate, on when high |
| GB | | PMOS gate, on when low |
| B | bulk, ring and dummies | |
| BN | | NMOS bulk, p-tap ring and NMOS dummies |
| BP | | PMOS bulk, n-tap ring and PMOS dummies |

The bench designs/prims/benches/switch_ron.sp walks A from rail to rail with Z held
10 mV below it and prints the largest on-resistance of the example transmission gate. Its
row switch_ron_peak in signoff/prims.toml allows 2.9 kohm at every corner, each at -40 C
and 85 C and at 1.71 V and 1.89 V, so that the slow, cold crossing is included. In a
sampling phase of 20 ns, 0.5 pF settles to 0.1 % through 5.8 kohm, and the row gives half
of that to the transmission gate and half to the top-plate switch in series with it.

## Transistor

A Transistor is one device of `fingers` gates between alternating source and drain
strips, the outer strips sources, with `dummies` dummy gates at each end tied to the bulk
and a guard ring of the device's bulk type. It has no command of its own; the integrator
draws its cascodes, bias branches and the boosters' single devices with it.

```python
from gaintk.prim import Transistor

Transistor(dev="pfet_01v8", w=5, l=0.5, fingers=6, dummies=1, name="cascode").write("build/prims")
```

| parameter | values | meaning |
|---|---|---|
| dev | a MOS device of the kit | device |
| w, l | in the device's bins | um per finger |
| fingers | 1 or more | gates of the device |
| dummies | 0 or more per row end | dummy gates at each end of the row |

| port | meaning |
|---|---|
| D, G, S | drain, gate and source tracks |
| B | bulk, ring and dummies |

## CapArray

A capacitor array is a set of capacitors built from equal MIM units
(sky130_fd_pr__cap_mim_m3_1) inside a ring of dummy units one unit deep. The bottom
plate (met3) of each unit is the driven side and the top plate (capm, contacted by via3 to
met4) the sensitive one. In a script you write `CapArray(dev="cap_mim_m3_1",
unit_pf=0.5, groups=(1, 4), centroid=True, name="caparray")`.

| parameter | values | meaning |
|---|---|---|
| dev | cap_mim_m3_1 | MIM device |
| unit_pf | 0.009245 to 1.818045 pF | capacitance of one unit |
| groups | unit counts of 1 or more, such as 1,4,1,4 | units of each capacitor |
| centroid | flag | common-centroid placement, or else the groups in order, row by row |
| name | cell name | name of the cell and its files |
| right | group numbers, none by default | groups whose buses run out on the right side (script only) |
| shields | all (default) or top | SH beside every track and bus, or beside the top plates' only |

A unit is a square capm of side s, and the kit's nominal model gives it 2 fF/um2 on
(s + 0.15 um)^2. The side is the nearest multiple of 10 nm to the one that holds unit_pf,
so that the unit stays centred on the 5 nm grid, and it must lie within the 2 to 30 um
that the kit's Magic generator draws. A unit of 0.5 pF is 15.66 um square and holds
499.91 fF. All units are instances of one unit cell (CELL_unit), mirrored in every second
column.

| port | net |
|---|---|
| TOPn | top plate of group n, on met2 at the outer end of its bus above the array |
| BOTn | bottom plate of group n, on met3 at the outer end of its bus below the array |
| SH | both plates of every dummy unit, the met3 mesh and every shield, on met3 at the left of the mesh |

A group's buses run from its tracks out past the array's left side, or its right side when
the group is listed in `right`, and the shields between the buses then run out on both
sides. The integrator runs the N half's groups out on the right, so that each half of its
differential path reaches the array on its own side. The ports come in group order (TOP0
BOT0 TOP1 BOT1 ... SH). SH is meant to be tied to VCM.
CELL.toml declares `guard = "none"` and `dummies = 1` for the layout check.

### Placement

The units are placed on a grid of rows by columns with no spare position, where the
number of rows is the largest divisor of the unit count that is not above its square root
(10 units give 2 rows of 5). With `--centroid`, positions are taken in pairs that are
point-symmetric about the centre of the grid:

1. The first group with an odd count takes the centre position, where one exists.
2. The single leftover units of the other odd groups are paired in group order, and each
   pair takes the free symmetric pair nearest the centre.
3. The remaining pairs are dealt to the groups in turn, in row order, so that the groups
   interleave.

Every group's centroid then lies at the array centre, except for a paired odd unit, whose
joint centroid with its partner does. For 1,4,1,4 the two 1-unit groups take the centre
column, which is what a fully differential integrator wants:

| row | column 1 | column 2 | column 3 | column 4 | column 5 |
|---|---|---|---|---|---|
| upper | 1 | 3 | 0 | 1 | 3 |
| lower | 3 | 1 | 2 | 3 | 1 |

### Routing

The channels between columns alternate between top-plate and bottom-plate channels. Each
unit takes its top plate by a met4 stub into one neighbouring channel and its bottom plate
by a met2 stub into the other, and the tracks run up to the top-plate buses above the
array and down to the bottom-plate buses below it. Top-plate and bottom-plate wiring
therefore never share a channel and never cross. An SH met3 mesh fills every channel and
every space between rows, and it lies between the met4 and the met2 level. It keeps
1.34 um from capm (capm.11 in Magic's deck). Every track has an SH shield on each side,
and a stub that crosses a shield passes through a gap in it.

Above the array the top-plate buses run on met2 under an SH met3 plane, with SH met2
between them, and a via stack through a hole in the plane lands each track on its own
bus. Below the array the bottom-plate buses run on met3 with SH met3 between them. The
only crossings are those of a top-plate track over the other top-plate buses, with the SH
plane between them, and those of a bottom-plate track under the other bottom-plate buses.

With `shields = "top"` the bottom-plate side is left bare: the bottom-plate channels keep
only their two outer SH lines, which tie the dummy units' bottom plates, and no SH met3 runs
between the bottom-plate buses. The top-plate side is drawn as above. Use it where every
bottom plate is a driven node, as in a switched-capacitor integrator, whose outputs and
sampled inputs only gain load from a shield. In the integrator's 1,4,1,4 array, extracted
on its own, this takes each output's capacitance from 105.3 fF to 80.4 fF and each sampling
capacitor's bottom plate from 42.2 fF to 34.4 fF, and leaves the top plates as they were.
The bottom plates then couple to each other (8.3 fF between the two outputs, 7.5 fF between
a bottom plate and its own output), which moves no charge onto a summing node.

## GuardRing

A lone guard ring is a closed tap ring with its pin B. Its width and height are the inside
of the ring in um, and `--guard` is `psub` (a p-tap ring in the substrate) or `nwell` (an
n-tap ring in its n-well). The MOS primitives draw the same ring around their rows.

# gaintk

gaintk is the Python package with which modulator teams draw the switched-capacitor
front end of a 2-1-1 cascade on SKY130 1.8 V devices. You describe matched primitives
(DiffPair, Mirror, CapArray, GuardRing and Switch) with a few parameters, and gaintk
draws them with klayout.db and writes their netlists. The same package builds the first
integrator and the behavioural model of the cascade. Today DiffPair and GuardRing are
built, and the rest is listed in signoff/pending.

## Requirements

You need the following on the machine:

- the SKY130A PDK installed under `$PDK_ROOT`
- KLayout's Python module (`klayout` from PyPI)
- Magic, Netgen and ngspice on your PATH
- the `signoff` command, which is the project's sign-off tool

gaintk builds what `signoff` judges and never judges it itself. A design is signed off
only when the last line of a run reads `SIGNOFF PASS`. A last line of `SIGNOFF OPEN`
means that every failure is listed in signoff/pending.

## Building and signing off

To set up the environment and sign off the example primitives, you run:

```
make venv
make prims signoff
```

`make venv` creates `.venv` with `python3 -m venv .venv` and installs the package with
`-e '.[test]'`. `make prims` draws the example primitives into build/prims, and
`make signoff` runs `signoff run signoff/prims.toml`. `make check-prims` runs the layout
check on every example primitive, and `make bench` prints the time to draw each one.

signoff's LVS refuses a cell that holds no device, so the lone guard ring stays open in
signoff/pending, and `gaintk check layout` stands in for it.

To run the tests, you run:

```
make venv
make test
```

Note that the Makefile runs gaintk from its own tree (with PYTHONPATH set to that tree)
and not from the copy installed in `.venv`. signoff plants its faults in a copy of the
project, and an installed package would run the unpatched code.

## Drawing primitives

A differential pair and a guard ring are drawn from the command line as follows:

```
gaintk prim pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 -o build/prims
gaintk prim guardring --guard psub --width 10 --height 6 -o build/prims
```

The width and height of a guard ring are the inside of the ring in um, and `--guard` is
`psub` (a p-tap ring in the substrate) or `nwell` (an n-tap ring in its n-well).

The layout check reads a drawn cell and looks for its guard ring and dummies:

```
gaintk check layout build/prims/pair.gds
```

On a fault it prints `guard ring missing` or `dummy missing` and exits with status 1.
An input that cannot be read, such as a missing CELL.toml or an unknown ring type, exits
with status 2. Every command can also be run as `python3 -m gaintk ...`.

The check reads the whole hierarchy of the cell, so a primitive placed as an instance
(rotated, mirrored or several levels deep) is judged as it is drawn. Every NMOS gate must
lie inside a closed p-tap ring and every PMOS gate inside a closed n-tap ring in its
n-well, on a labelled net that is the gate's bulk. A wrapper can hold several rings, and
each gate is judged against the rings that enclose it. The rows of gates are found from
where the source and drain touch each gate, so a rotated row is still one row with two
ends, and each end must hold the declared dummies tied to that row's bulk. A fault in a
vertical row is reported at its x place and its bottom or top end.

A cell that holds both polarities, such as a transmission-gate switch, declares both
ring types, as `guard = "psub,nwell"` or `guard = ["psub", "nwell"]` in CELL.toml, or as
`--guard psub,nwell` on the command line. A declared type needs its closed, labelled ring
even when no gate of its polarity is present.

A ring is named only by a label on its own tap and metal. Every p-tap ring meets the
one substrate net, so the label of another ring in the same layout does not count.

Note the limits of the check. A pair whose own ring is open or gone still counts as
guarded when a larger ring of its type encloses it, because the check does not know
where one primitive ends and the next begins. For the same reason, gates of one polarity
on one line inside the same rings form one row, so two primitives placed end to end in
one ring are counted only at the outer ends. Both are listed in signoff/pending. Gates
off the x and y axes (an instance at 45 degrees) cannot be placed in rows, and the check
exits with status 2.

In a script the same pair is written like this:

```python
from gaintk.prim import DiffPair, GuardRing

DiffPair(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2).write("build/prims")
```

`write` places CELL.gds, CELL.spice and CELL.toml in the folder. CELL.toml holds the
declared parameters, from which the layout check takes the ring type and the number of
dummies. A wrapper cell that you check on its own needs a CELL.toml of its own with
`guard` and `dummies`. The netlist is rendered from the parameters alone, never from the drawn shapes,
so LVS compares two independent descriptions.

### DiffPair parameters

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

### Mirror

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

### Switch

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

## Packages

Every package named in the plan is served from PyPI: klayout, jinja2, numpy, scipy,
spicelib, click, rich and pytest.

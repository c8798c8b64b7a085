# gaintk

gaintk is the Python package with which modulator teams draw the switched-capacitor
front end of a 2-1-1 cascade on SKY130 1.8 V devices. You describe matched primitives
(DiffPair, Mirror, CapArray, GuardRing and Switch) with a few parameters, and gaintk
draws them with klayout.db and writes their netlists. The same package sizes the first
integrator (integ1), renders its schematic and draws its layout whole from the primitives,
and it will model the cascade. Today the five primitives are built and signed off with
their layout check, and the integrator's layout is clean in signoff's DRC and LVS; its
benches run at every corner on the netlist extracted from that layout. The schematic is
also simulated over mismatch samples by `gaintk sim`. Every part still to come, and every
row that the extracted block does not meet yet, is listed in signoff/pending.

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

To set up the environment, build the example primitives and the integrator's schematic,
sign off the primitives and run the tests, you run:

```
make venv
make prims integ1-extracted
make signoff
signoff run signoff/integ1.toml
make test
```

`make venv` creates `.venv` with `python3 -m venv .venv` and installs the package with
`-e '.[test]'`. `make prims` draws the example primitives into build/prims, `make integ1`
renders the integrator's schematic and draws its layout into build/integ1, and
`make integ1-extracted` also extracts the layout with `signoff extract` and folds the
parallel fingers of each device into one instance (build/integ1/integ1_folded.spice), the
netlist that signoff's benches of the integrator run on. `make signoff` runs
`signoff run signoff/prims.toml`. `make test` runs the tests, among them one that
compares the runner's figures at tt with those of `signoff sim` on the schematic, and it
needs the builds above. `make check-prims` runs the layout check on
every example primitive, `make check-integ1` on every primitive placed in the
integrator and `make check-couplings` the couplings of its extraction. `make wake-release`
runs the wake bench on the extraction with PRE released earliest and latest after the
request (signoff/integ1_wake.toml) and fails on a missed row, and `make wake-restart` the
bench wake_restart, which wakes the running block again after a short power-down with an
input, in the same way. `make layout-picture` redraws
doc/integ1_layout.png, and `make bench` prints the time to draw each example primitive and
the integrator, and the runner's benchmark.

signoff's LVS refuses a cell that holds no device, so the lone guard ring stays open in
signoff/pending, and `gaintk check layout` stands in for it.

Note that the Makefile runs gaintk from its own tree (with PYTHONPATH set to that tree)
and not from the copy installed in `.venv`. signoff plants its faults in a copy of the
project, and an installed package would run the unpatched code.

## Commands

gaintk has seven commands. The user guide pages give their options and results in full.

### gaintk prim

```
gaintk prim pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 -o build/prims
```

`gaintk prim` draws one primitive (pair, mirror, switch, caparray or guardring) and
writes its layout, netlist and declared parameters into the output folder. The
parameters and ports of each primitive are in the user guide page
[Drawing primitives](doc/guide/primitives.md).

### gaintk size

```
gaintk size integ1 --fs 20e6 --luts build/luts
```

`gaintk size integ1` sizes the integrator from the gm/ID tables in build/luts, which
`make luts` builds. It writes the design point and its predicted figures at every corner
to designs/integ1/design.toml.

### gaintk block

```
gaintk block integ1 --fs 20e6 -o build/integ1
```

`gaintk block integ1` renders the integrator's schematic, build/integ1/integ1.spice, from
the committed design point and the primitives' subcircuits, and draws its layout,
build/integ1/integ1.gds, with the declarations of its placed primitives beside it
(integ1.toml). Every device is drawn by a primitive, placed from a fixed floorplan and
routed on met2 and met3 by the block's track router; a net that cannot be routed is named
and no layout is written. `make integ1` runs this command. The user guide page
[Integrator's layout](doc/guide/block_layout.md) describes the floorplan, the router, the
supplies and the shields, and [First integrator's layout](doc/integ1_layout.md) gives the
block's area, its picture and its figures.

### gaintk sim

```
gaintk sim integ1 --corners tt,ss,ff,sf,fs --mc 40 --seed 7
```

`gaintk sim integ1` runs every bench of the integrator at every corner given and over the
mismatch samples (40 here, drawn from seed 7), and writes the figures into
designs/integ1/datasheet.md. `--benches` chooses the benches, `--jobs` the number of runs
at a time, `--crossings` adds the corner crossings, `--netlist schematic` or
`--netlist extracted` chooses the netlist, and `--dask ADDRESS` sends the runs to the Dask
scheduler at that address. `gaintk report datasheet RESULTS.csv` rewrites the datasheet
from a results file without running a bench.

### gaintk check

```
gaintk check layout build/prims/pair.gds
```

`gaintk check layout` reads a drawn cell and looks for its declared guard rings and
dummies. Given the integrator's layout, it checks every placed primitive's cell against
the declaration written beside the block. `gaintk check voltages` runs the integrator's transient benches with every node
saved and reports the largest voltage across each device. They are described in the user
guide pages [Layout check](doc/guide/layout_check.md) and
[First integrator](doc/guide/integrator.md), section Device voltages.

### gaintk report

```
gaintk report caps build/extracted/caparray_diff.spice --declared build/prims/caparray_diff.toml
```

`gaintk report caps` prints each group's capacitance, ratio error and top-plate coupling
from the extracted netlist of a capacitor array. `gaintk report couplings
build/integ1/integ1_folded.spice` prints the extracted integrator's largest couplings by
counterpart net and judges the couplings that carry a clock onto the CMFB or the signal
onto a summing node, and `make check-couplings` runs it on the built block in CI.
`python -m gaintk.sim.breakdown build/integ1/integ1.gds build/integ1/integ1_folded.spice
OUTP` splits a net's wiring capacitance into the part inside the capacitor arrays, the part
inside the transistor primitives and the rest, in the routes. `gaintk report datasheet
RESULTS.csv` rewrites designs/integ1/datasheet.md from the results file of a `gaintk sim`
run.

### gaintk signoff

```
gaintk signoff prims
```

`gaintk signoff NAME` replaces itself with `signoff run signoff/NAME.toml`, so the output
and the exit status are signoff's own. It adds, filters and judges nothing.

## Simulation runner

`gaintk sim` splits a run into tasks, one bench at one corner for the nominal run or a
share of the mismatch samples, and runs each task as one ngspice process on one thread
that loads the kit once. Each sample is drawn by `setseed` and `reset` from a seed that
depends on the run's seed and the sample's number alone. spicelib's `NGspiceSimulator`
runs the decks and its `RawRead` reads the waveforms. The results go to
build/integ1/sim/RUN/results.csv and the figures to designs/integ1/datasheet.md. The user
guide page [Simulation runner](doc/guide/runner.md) describes the corners, the files, the
failures and the benchmark.

## User guide

The user guide has a page for each part of the kit:

- [Drawing primitives](doc/guide/primitives.md) gives the parameters, ports and layout of DiffPair, Mirror, Switch, CapArray and GuardRing.
- [Layout check](doc/guide/layout_check.md) describes how a drawn cell's guard rings and dummies are found, and the limits of the check.
- [Capacitance report](doc/guide/capacitance_report.md) describes the group capacitance, ratio error and coupling read from an extracted array.
- [Integrator's clock](doc/guide/clock.md) gives the ports and timing of the clock generator that drives the benches.
- [Integrator's sequencer](doc/guide/sequencer.md) gives the order and delays of the wake-up and power-down outputs.
- [Post scripts](doc/guide/post_scripts.md) describes the scripts that read the benches' waveforms and print their figures.
- [Sizing from gm/ID tables](doc/guide/sizing.md) describes how the tables are built and how a device is looked up in them.
- [First integrator](doc/guide/integrator.md) describes the integrator, its benches, the AC gain bench, the loops' stability and the device voltages.
- [Simulation runner](doc/guide/runner.md) describes how `gaintk sim` runs the benches over corners and mismatch and writes the datasheet.
- [Integrator's layout](doc/guide/block_layout.md) describes how the integrator is drawn from the primitives, placed, routed and checked.

The figures of the runs are in these reports:

- [integ1 datasheet](designs/integ1/datasheet.md) gives every row at every corner and over 40 mismatch samples, written by `gaintk sim`.
- [First integrator on the schematic](doc/integ1_schematic.md) gives the integrator's figures at every corner, in mismatch samples and across its devices.
- [Corner crossings of the first integrator](doc/integ1_crossings.md) gives every bench's figures at the four crossings.
- [First integrator's layout](doc/integ1_layout.md) gives the block's picture, area, wiring and the figures of its extracted netlist.
- [Attempts at dc_gain](doc/attempts/dc_gain.md) gives the plain and the gain-boosted folded cascode that were tried for the gain row.
- [Capacitance of the differential array](doc/caparray_caps.md) holds the capacitance report of caparray_diff.
- [Design review findings](doc/design_review.rst) lists each finding on the plan with the fix that the plan carries and the test or run that covers it.

## Packages

Every package named in the plan is served from PyPI: klayout, jinja2, numpy, scipy,
spicelib, click, rich, matplotlib, dask, distributed and pytest.

# gaintk

gaintk is the Python package with which modulator teams draw the switched-capacitor
front end of a 2-1-1 cascade on SKY130 1.8 V devices. You describe matched primitives
(DiffPair, Mirror, CapArray, GuardRing and Switch) with a few parameters, and gaintk
draws them with klayout.db and writes their netlists. The same package sizes the first
integrator (integ1) and renders its schematic, and it will draw its layout and model the
cascade. Today the five primitives are built and signed off with their layout check. The
integrator's schematic is simulated at every corner, and now also over mismatch samples,
by `gaintk sim`. Every part still to come is listed in signoff/pending.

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
make prims integ1
make signoff
make test
```

`make venv` creates `.venv` with `python3 -m venv .venv` and installs the package with
`-e '.[test]'`. `make prims` draws the example primitives into build/prims, `make integ1`
renders the integrator's schematic into build/integ1, and `make signoff` runs
`signoff run signoff/prims.toml`. `make check-prims` runs the layout check on every
example primitive, and `make bench` prints the time to draw each one.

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
the committed design point and the primitives' subcircuits. `make integ1` runs this
command, and the benches of signoff/integ1.toml read the schematic from there.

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
dummies. `gaintk check voltages` runs the integrator's transient benches with every node
saved and reports the largest voltage across each device. They are described in the user
guide pages [Layout check](doc/guide/layout_check.md) and
[First integrator](doc/guide/integrator.md), section Device voltages.

### gaintk report

```
gaintk report caps build/extracted/caparray_diff.spice --declared build/prims/caparray_diff.toml
```

`gaintk report caps` prints each group's capacitance, ratio error and top-plate coupling
from the extracted netlist of a capacitor array. `gaintk report datasheet RESULTS.csv`
rewrites designs/integ1/datasheet.md from the results file of a `gaintk sim` run.

### gaintk signoff

```
gaintk signoff prims
```

`gaintk signoff NAME` replaces itself with `signoff run signoff/NAME.toml`, so the output
and the exit status are signoff's own. It adds, filters and judges nothing.

## Simulation runner

The runner in gaintk/sim/runner.py splits a run into tasks. A task is one bench at one
corner, either the nominal run or a share of the mismatch samples, and it runs in a
folder of its own under build/integ1/sim/RUN/work. A deck bench's task is one ngspice
process on one thread, which loads the kit once for its corner and then runs each sample
k of its share with `setseed S_k` and `reset`. S_k depends on the seed and k alone, so a
sample gives the same figures whichever task runs it. The deck may not set a seed itself.
A command bench (gain_ac and stability) runs its own ngspice processes, so the runner
starts it once for each sample, as signoff does, with `.option seed=S_k` in the header
that it includes. The mismatch of its sample k is therefore a different draw from that
of a deck bench's sample k.

These spicelib classes are used:

| class | use |
|---|---|
| `NGspiceSimulator` | runs each task's deck in batch mode, with `-D ngbehavior=hsa` and a time-out |
| `RawRead` | reads the raw file that each sample's `write` leaves, for the post scripts and the plots |

spicelib's `SpiceEditor` is not used. It reads every `.include` that it can find into the
deck it writes back, and it stops with `UnrecognizedSyntaxError` on the clock generator's
XSPICE elements (`Areceive [CK BIT] [clock bit] receiver`). The runner therefore rewrites
the decks line by line. The kit's `.lib` line becomes the corner's model files, the
`.param vdd` line takes the corner's VDD, and each `wrdata` becomes a `write` of the same
vectors to a raw file for each sample.

The corners are composed from the kit's own files under
`$PDK_ROOT/sky130A/libs.tech/combined`, with the VDD and temperature of the locked corner
table:

| corner | fet | res and cap | VDD (V) | T (C) |
|---|---|---|---|---|
| tt | parameters_fet_tt | nom, typical | 1.80 | 27 |
| ss | parameters_fet_ss | high | 1.71 | 85 |
| ff | parameters_fet_ff | low | 1.89 | -40 |
| sf | parameters_fet_sf | nom, typical | 1.80 | 27 |
| fs | parameters_fet_fs | nom, typical | 1.80 | 27 |
| ss_cold (`--crossings`) | parameters_fet_ss | high | 1.71 | -40 |
| ff_hot_low (`--crossings`) | parameters_fet_ff | low | 1.71 | 85 |
| ss_low_rc (`--crossings`) | parameters_fet_ss | low | 1.71 | 85 |
| ff_high_rc (`--crossings`) | parameters_fet_ff | high | 1.89 | -40 |

The pd bench runs at 27 C at every corner, because its row is defined there. A task that
cannot run, an ngspice error, a missing figure or a line that prints a figure with no
number fails its sample. The failure is printed, kept as a line with its reason in
results.csv and listed in the datasheet, and the command then exits with 1. A bad value of
an option exits with 2 before anything is written.

results.csv holds a line for each corner, sample, bench and figure. It is written whole
through a temporary file, beside run.toml, which names the command, the commit, the seed,
the corners and the benches. The nominal runs keep their raw files for the plots, and the
samples' raw files are deleted once measured.

The default executor is a pool of `--jobs` processes. Each worker must be a process of
its own, because the post scripts print as they measure and their output is taken aside.
`--dask ADDRESS` sends the tasks to a `dask.distributed` scheduler through
`Client.get_executor()`. Its workers must import this tree's gaintk, see the same
`$PDK_ROOT` and write to the same build folder.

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

The figures of the runs are in these reports:

- [First integrator on the schematic](doc/integ1_schematic.md) gives the integrator's figures at every corner, in mismatch samples and across its devices.
- [Corner crossings of the first integrator](doc/integ1_crossings.md) gives every bench's figures at the four crossings.
- [Attempts at dc_gain](doc/attempts/dc_gain.md) gives the plain and the gain-boosted folded cascode that were tried for the gain row.
- [Capacitance of the differential array](doc/caparray_caps.md) holds the capacitance report of caparray_diff.
- [Design review findings](doc/design_review.rst) lists each finding on the plan with the fix that the plan carries and the test or run that covers it.

## Packages

Every package named in the plan is served from PyPI: klayout, jinja2, numpy, scipy,
spicelib, click, rich, matplotlib, dask, distributed and pytest.

# Simulation runner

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

## Options

| option | meaning |
|---|---|
| `--corners tt,ss` | corners of the limits file, or crossings, by name (default: the five of the limits file) |
| `--crossings` | adds the four corner crossings of signoff/integ1_crossings.toml |
| `--mc N` | mismatch samples at each corner, besides the nominal run; 0 runs the nominal only |
| `--seed S` | seed from which each sample's seed follows (default 7) |
| `--benches pd,weight` | benches of signoff/integ1.toml (default: every bench) |
| `--jobs J` | workers, each with one ngspice thread (default: the cores that the process may use) |
| `--netlist schematic\|extracted` | the rendered schematic, or the folded extraction of the layout (`make integ1-extracted`) |
| `--dask ADDRESS` | sends the tasks to a dask.distributed scheduler |
| `--datasheet FILE` | writes the datasheet and its plots there (default: designs/integ1/datasheet.md) |
| `--runs FOLDER` | folder of the runs (default: build/integ1/sim) |

Without the folded extraction, build/integ1/integ1_folded.spice, `--netlist extracted` exits with 2 and names the make target that writes it.

| exit status | meaning |
|---|---|
| 0 | every run of every bench gave its figures |
| 1 | a run failed; it is counted, printed, kept in results.csv with its reason and listed in the datasheet |
| 2 | a bad value of an option, named in the message; nothing is written |

## Files

A run writes into build/integ1/sim/RUN, where RUN names the commit, the seed, the number
of samples and the corners (for example `5d9ed60_seed7_mc40_tt-ss-ff-sf-fs`). A commit
with changed sources under gaintk, designs or signoff is marked `-dirty`.

| file | content |
|---|---|
| results.csv | columns corner, sample, seed, bench, figure, value and failure, a line per figure, and one line with the reason for each failed run |
| run.toml | the command, the commit, the seed, the samples, the corners, the benches, the netlist and the wall time |
| work/CORNER_BENCH_SHARE | each task's deck, log and post-script output; the nominal runs keep their raw files |

`gaintk report datasheet build/integ1/sim/RUN/results.csv` writes the datasheet again
from these files, without a simulation.

## Datasheet

designs/integ1/datasheet.md holds the pin table, the design point, the power-up order,
the corners of the run and a table for each row of the specification and each stability
row of the project. A row's table gives at each corner the nominal figure (typ), the least
and greatest figure over the nominal run and the samples, the samples' mean and sigma, the
worst sample, the number of runs outside the limit, the number that failed and the sizing's
prediction. Three plots sit beside it as PNG files: the incremental gain over the output
swing at every corner, the settling of the 0.8 V step with its band, and histograms of
wake-up and g1_error over the samples. The datasheet reports figures and states no
sign-off verdict. Only `signoff run` signs a row off.

## Runs in CI

CI runs a short form after `signoff run`: the pd and weight benches, the two shortest, at
tt and ss over 4 samples (`make sim-short`). tests/test_runner_signoff.py runs the runner's
nominal figure of every bench at tt and compares it with signoff's. For gain, settle,
supply and pd it reads the logs of CI's own `signoff run`, and for wake, weight, gain_ac
and stability it runs `signoff sim --corner tt --samples 0`. The full command runs outside
CI. On two cores (`taskset -c 0,1`, commit 126eb49) the short form took 127 s and the whole
of .ci/run 2790 s.

## Benchmark

`make bench-sim` runs the pd bench at tt over 40 samples twice, once as the runner splits
it (a share of the samples for each worker, each loading the kit once) and once with one
ngspice process per sample, which loads the kit each time. It prints both wall times and
their ratio against a goal of 0.3 or less. `make bench` runs it after the draw-time
benchmark.

# Attempts at dc_gain

The dc_gain row asks for at least 60 dB of incremental gain dVod/dVid over the whole
output swing, Vod from -1 V to +1 V, at every corner. At ss (1.71 V, 85 C) each rail
leaves about 0.36 V for the two devices stacked above or below an output at the swing's
edge, so the row is set by the stacks' headroom rather than by the devices' length.

## Attempt 1: plain folded cascode

The first schematic was a folded cascode with an nfet_01v8_lvt pair, PMOS sources and
cascodes over the folding nodes, and NMOS cascodes over NMOS sinks. The cascode gates
were biased from replicas (VBP2, VBN2).

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| dc_gain at +/-1 V (dB) | 44.24 | 36.31 | 61.00 | 43.95 | 44.72 |

Run: `signoff run signoff/integ1.toml` at commit 885fb8a, on the schematic.

An open-loop AC run of the same schematic, with the outputs forced by a bench-only DC
servo in a static phase 1 at ss, gave 37.0 dB at vod = +/-1.0 V, 40.7 dB at +/-0.9 V and
65.8 dB at 0, against 36.6 to 37.0, 40.0 to 40.2 and 67.1 dB from the gain bench.

Analysis. At the ss edge the PMOS cascode runs with 0.155 V of VDS against about 0.19 V
of overdrive, so its gm/gds falls to about 5 and the stack's output resistance collapses.
A longer cascode raises the gain at mid-swing but not at the edge, so the topology was
replaced.

## Attempt 2: gain-boosted folded cascode

Each of the four main cascodes is driven by a folded booster that holds the cascode's
source at a replica's level: the PMOS sources' drains at PR (under the sources' replica)
and the sinks' drains at R4 (over the sink's replica). The PMOS-side boosters have an
nfet_01v8 pair folded into PMOS cascodes and a cascoded NMOS mirror; the NMOS-side
boosters have a pfet_01v8 pair folded into NMOS cascodes and a cascoded PMOS mirror. The
references PR and R4 are bypassed by MOS capacitors, because the boosters' input pairs
kick them in common and the four loops then ring together. Each PMOS source carries
1.2 times the tail current (see "Slewing" below).

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| dc_gain, gain bench (dB) | 86.01 | 81.37 | 86.00 | 86.01 | 86.02 |
| open-loop AC at vod = 0 (dB) | 108.23 | 104.80 | not converged | 107.06 | 108.61 |
| open-loop AC at vod = -1 V (dB) | 98.94 | 82.27 | not converged | 97.78 | 99.34 |
| predicted at mid-swing (dB) | 110.3 | 103.9 | 116.1 | 109.7 | 110.6 |
| predicted at the edge (dB) | 97.4 | 79.9 | 108.7 | 96.8 | 97.6 |

Runs: the gain bench from `signoff run signoff/integ1.toml`, the open-loop AC figures from
`signoff sim signoff/integ1.toml gain_ac --schematic`, and the predictions from
`gaintk size integ1 --fs 20e6`, all at commit 193b378.

The gain bench reads at most about 86 dB: a step of vid under 5 uV counts with the gain
that one such step would give, and the summing nodes keep about +/-10 uV of residue at the
end of phase 1. Every figure of 86.0 dB above is that floor, and the row holds with
21.4 dB to spare at ss.

### Slewing

The settle bench's 0.8 V step steers the input pair fully. With the sources at 0.8 times
the tail, one folding node lost the whole tail current, its cascode turned off and its
booster drove the cascode's gate to its rail. The step then overshot by 86 mV and took
23.5 ns at ss. With each source at 1.2 times the tail it settles in 14.9 ns.

![settling at ss before and after](../figures/integ1_settle_slew_ss.png)

Runs: the settle bench at ss, run with ngspice on the schematic of the sizing at commit
d7bf93d and of the same sizing with the cascode current set to 110 uA (sources at 0.8
times the tail), drawn by doc/figures/plot_settle.py. The committed design point adds only
the top-plate dummies since, and signoff gives it 14.99 ns at ss.

### The boosters

| corner | PMOS-side booster, predicted gain mid / edge (dB) | UGF predicted (MHz) | NMOS-side booster, predicted gain mid / edge (dB) | UGF predicted (MHz) |
|---|---|---|---|---|
| tt | 57.5 / 57.3 | 124 | 46.4 / 46.4 | 96 |
| ss | 54.5 / 54.1 | 115 | 42.1 / 41.9 | 85 |
| ff | 59.7 / 59.5 | 137 | 50.6 / 50.6 | 115 |
| sf | 55.7 / 55.3 | 124 | 46.6 / 46.5 | 96 |
| fs | 58.4 / 58.3 | 124 | 46.3 / 46.2 | 96 |

Each booster's predicted gain at its worst point (ss, swing edge) is above the 34 dB that
the edge gain needs. The loop break reads the boosters' loop gains and crossings (see
"Stability" in the integrator's report).

### Faults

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

The runs and their reading are in the integrator's report (Faults).

## Attempt 3: the boosted OTA on the relayout's extraction

The relayout of the integrator (First integrator's layout) shields the summing nodes, the
CMFB's plates and the bias lines and keeps the clocks off the signal path, and the gain
bench now dwells after the descent and reads each step beside a quiet period. On the folded
extraction of the layout of commit 5f16b54 the bench gives a figure at fs only.

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| dc_gain (dB) or the reason for no figure | pair 0 has the wrong sign | drift 1.35 uV beside pair 20 | drift 1.82 uV beside pair 0 | drift 1.22 uV beside pair 0 | 86.03, the floor |

Run: `signoff run build/study/integ1_study.toml --only spec` on that extraction (named in
the layout report). The schematic reads 86.02 dB, the floor, at every corner with the same
bench.

The summing nodes ring at about 200 MHz after each phase's first kick and decay by about
0.3 a period at ss, so a reading at the end of phase 1 still carries several uV of ring,
against 0.4 uV on the schematic. In a copy of the extraction with the folding nodes' wiring
removed the ring falls from 34 uV to 1.9 uV 18 to 22 ns into phase 1. The folding nodes'
150 fF, 123 fF of it inside the primitives' straps, is therefore the next cause to work on,
through the main loop's phase margin on the extraction, which the stability rows will
judge. The row stays open in signoff/pending.

# Corner crossings of the first integrator

The specification's corners pair the slow process with a hot, low supply and the fast
process with a cold, high one. The crossings below pair them the other way, and every
bench of integ1 was run once at each on the schematic, outside CI. They are the corners
ss_cold, ff_hot_low, ss_low_rc and ff_high_rc of signoff/integ1_crossings.toml, each run
with `signoff sim signoff/integ1_crossings.toml BENCH --schematic --corner CORNER
--samples 0` on the gain-boosted schematic of commit 193b378 (gain) and of commit 60bb384
(the other benches), whose netlists differ only in the mult parameter that mismatch reads.

| crossing | process | VDD | T | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ss_low_rc | ss | 1.71 V | 85 C | low |
| ff_high_rc | ff | 1.89 V | -40 C | high |

| row (limit) | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| dc_gain (at least 60 dB) | 86.02 | 84.19 | 82.05 | 86.00 |
| settling (at most 20 ns) | 15.36 | 11.66 | 12.72 | 12.12 |
| supply_current (at most 1.5 mA) | 1.2065 | 1.264 | 1.2503 | 1.254 |
| wake (at most 300 ns) | 225.9 | 225.9 | 225.9 | 225.9 |
| pd_current (at most 5 uA, at 27 C) | 0.00046 | 0.0039 | 0.00046 | 0.0060 |
| g1_error (at most 0.2 %) | 0.0085 | 0.0007 | 0.0188 | 0.0174 |
| main loop's margin (at least 60 deg) | 83.8 | 78.7 | 82.3 | 77.0 |
| least booster loop's margin (at least 45 deg) | 52.0 | 55.3 | 54.0 | 51.0 |

Every row holds at every crossing. The gain bench reads 86.0 dB at its floor; the least
gain, 82.0 dB at ss_low_rc, is at vod = -1 V, where the output stacks have the least
headroom. The first schematic woke in 375.9 ns at ff_hot_low. The boosted one wakes in
225.9 ns there, because the sequencer now waits for the bias lines and the boosters
before it releases the precharge, and the top-plate dummies leave the summing nodes at
VCM after the release.

The settle bench's peak top-plate voltage was 2.22 V at ss_cold, 1.87 V at ff_hot_low,
2.07 V at ss_low_rc and 2.04 V at ff_high_rc, and its largest voltage across a switch
2.22 V, 1.87 V, 2.07 V and 2.10 V, so the device-voltage row stays open.

The pd row is defined at 27 C, so each crossing was run at 27 C with its process. The
extracted netlist does not exist yet, and these runs do not stand for it.

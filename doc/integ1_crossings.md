# Corner crossings of the first integrator

The specification's corners pair the slow process with a hot, low supply and the fast
process with a cold, high one. The crossings below pair them the other way, and every
bench of integ1 was run once at each on the schematic, outside CI. They are the corners
ss_cold, ff_hot_low, ss_low_rc and ff_high_rc of signoff/integ1_crossings.toml, each run
with `signoff sim signoff/integ1_crossings.toml BENCH --schematic --corner CORNER
--samples 0` at commit 885fb8a.

| crossing | process | VDD | T | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ss_low_rc | ss | 1.71 V | 85 C | low |
| ff_high_rc | ff | 1.89 V | -40 C | high |

| row (limit) | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| dc_gain (at least 60 dB) | 43.55 | 37.52 | 36.12 | 61.09 |
| settling (at most 20 ns) | 15.85 | 11.09 | 12.58 | 12.53 |
| supply_current (at most 1.5 mA) | 0.595 | 0.626 | 0.616 | 0.624 |
| wake (at most 300 ns) | 175.9 | 375.9 | 225.9 | 200.9 |
| pd_current (at most 5 uA, at 27 C) | 0.00023 | 0.00026 | 0.00023 | 0.00029 |
| g1_error (at most 0.2 %) | 0.0125 | 0.0159 | 0.0023 | 0.0286 |

The settle bench's peak top-plate voltage was 2.20 V at ss_cold, 1.90 V at ff_hot_low,
2.08 V at ss_low_rc and 2.07 V at ff_high_rc, and its largest voltage across a switch
2.20 V, 1.90 V, 2.08 V and 2.11 V.

Two rows fail at a crossing:

- **Wake at ff_hot_low (375.9 ns):** this is the one failure that the specification's
  corners do not show. It stands in signoff/pending with the crossings row.
- **Gain:** it fails at three crossings, as at the specification's corners. It is
  least at ss_low_rc (36.1 dB) and at ff_hot_low (37.5 dB), where the output stack has
  the least headroom and the lowest output resistance.

The pd row is defined at 27 C, so each crossing was run at 27 C with its process.

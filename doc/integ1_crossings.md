# Corner crossings of the first integrator

The specification's corners pair the slow process with a hot, low supply and the fast
process with a cold, high one. The crossings below pair them the other way, and every
bench of integ1 was run once at each on the schematic, outside CI. They are the corners
ss_cold, ff_hot_low, ss_low_rc and ff_high_rc of signoff/integ1_crossings.toml, and
every figure of the rows below comes from one run on the design point of commit 4ca39ba,
on 8 cores, but for the largest voltage, which comes from the design point of commit
16c9616:

```
signoff sim signoff/integ1_crossings.toml gain settle supply pd wake weight stability \
    --schematic --samples 0 --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc
```

| crossing | process | VDD | T | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ss_low_rc | ss | 1.71 V | 85 C | low |
| ff_high_rc | ff | 1.89 V | -40 C | high |

| row (limit) | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| dc_gain (at least 60 dB) | 86.02 | 86.02 | 86.02 | 86.02 |
| settling (at most 20 ns) | 13.80 | 12.17 | 13.07 | 12.16 |
| supply_current (at most 1.5 mA) | 1.226 | 1.285 | 1.269 | 1.276 |
| wake (at most 300 ns) | 150.2 | 120.1 | 132.0 | 117.7 |
| pd_current (at most 5 uA, at 27 C) | 0.00060 | 0.0043 | 0.00060 | 0.0065 |
| g1_error (at most 0.2 %) | 0.0012 | 0.0048 | 0.0029 | 0.0054 |
| main loop's margin (at least 60 deg) | 83.8 | 80.1 | 83.2 | 78.5 |
| least booster loop's margin (at least 45 deg) | 51.6 | 55.4 | 53.8 | 51.2 |
| largest voltage across a device (at most 1.95 V), commit 16c9616 | 1.78 | 1.80 | 1.89 | 1.91 |

Every row holds at every crossing. The gain bench reads 86.02 dB, its floor, at each; on
the design point of commit 16c9616 it read 84.71 dB at ff_hot_low and 81.72 dB at ss_low_rc,
at vod = -1 V, where the output stacks have the least headroom. The pd row is defined at 27 C, so each crossing was run at 27 C with its process.

## Wake-up in samples at ff_hot_low

This crossing is where mismatch spread the wake-up furthest. In 20 samples of the draw
that `--seed 20261221` gives, the design point of commit 5a39191 woke in 225.9 to 500.9 ns,
with 3 samples past 300 ns. The design point of commit 16c9616 wakes in 77.2 to 175.9 ns in
the same draw:

```
signoff sim signoff/integ1_crossings.toml wake --schematic --corner ff_hot_low --samples 20 --seed 20261221
```

The cause and the mend are in the report First integrator on the schematic, section
Wake-up in mismatch samples, and ff_hot_low is one of the corners of the row
wake_in_samples in signoff/integ1_samples.toml.

## Device voltages

`gaintk check voltages` runs the gain, settle, supply, pd, wake and weight benches at
every crossing with each device's terminals saved. The table above gives the largest
voltage of each crossing over the six benches. At ff_high_rc it is 1.91 V, in the supply
bench, where the drain of an NMOS-side booster's PMOS cascode goes about 25 mV below VSS
for a moment as the bias starts, with its n-well at 1.89 V. On the design point of commit
5a39191 the settle bench took the top plate of Cs to 2.22 V at ss_cold. The figures for
each bench are in the report First integrator on the schematic, section Voltages across
the devices.

The extracted netlist does not exist yet, and these runs do not stand for it.

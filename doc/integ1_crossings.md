# Corner crossings of the first integrator

The specification's corners pair the slow process with a hot, low supply and the fast
process with a cold, high one. The crossings below pair them the other way, and every
bench of integ1 was run once at each on the schematic, outside CI. They are the corners
ss_cold, ff_hot_low, ss_low_rc and ff_high_rc of signoff/integ1_crossings.toml, and
every figure below comes from one run on the design point of commit ee91f47:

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
| settling (at most 20 ns) | 13.79 | 12.15 | 13.05 | 12.14 |
| supply_current (at most 1.5 mA) | 1.226 | 1.285 | 1.269 | 1.276 |
| wake (at most 300 ns) | 150.2 | 120.8 | 150.2 | 118.5 |
| pd_current (at most 5 uA, at 27 C) | 0.00061 | 0.0043 | 0.00061 | 0.0065 |
| g1_error (at most 0.2 %) | 0.0010 | 0.0047 | 0.0029 | 0.0076 |
| main loop's margin (at least 60 deg) | 83.8 | 80.1 | 83.2 | 78.5 |
| least booster loop's margin (at least 45 deg) | 51.6 | 55.4 | 53.8 | 51.2 |
| largest voltage across a device (at most 1.95 V), five benches | 1.78 | 1.80 | 1.81 | 1.91 |

Every row holds at every crossing. The gain bench reads 86.02 dB, its floor, at every
crossing, so the OTA's own gain there is not read by it. The pd row is defined at 27 C, so
each crossing was run at 27 C with its process. The wake row is the locked wake_corners,
read with t_bias = 160 ns, PRE released 176.8 ns after the request.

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

`gaintk check voltages --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc` runs the settle,
supply, pd, wake and weight benches at every crossing with each device's terminals saved;
it cannot scan the gain bench, whose transient's stop time is an expression
(miss:voltages_gain_bench in signoff/pending). The table above gives the largest voltage of
each crossing over the five benches. At ff_high_rc it is 1.91 V, in the supply
bench, where the drain of an NMOS-side booster's PMOS cascode goes about 25 mV below VSS
for a moment as the bias starts, with its n-well at 1.89 V. On the design point of commit
5a39191 the settle bench took the top plate of Cs to 2.22 V at ss_cold. Figures for each
bench on an earlier design point are in the report First integrator on the schematic,
section Voltages across the devices.

The bench wake_restart, scanned the same way on the schematic at tt, ss, ff, ss_cold and
ff_hot of signoff/integ1_wake.toml (`gaintk check voltages
designs/integ1/benches/wake_restart.sp --config signoff/integ1_wake.toml`), reaches 1.923 V
at ff_hot (ff devices, 1.89 V, 85 C), across drain and body of an NMOS-side booster's input
device just after the second request; 1.7359 to 1.9197 V at the other four.

These runs are on the schematic. On the extracted netlist the crossings are still to be run
for every bench but the wake-up (unmet:integ1_corner_crossings in signoff/pending); the
wake-up there is in the report First integrator's layout.

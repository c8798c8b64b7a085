# Sizing from gm/ID tables

gaintk sizes devices from tables of their operating points, which ngspice computes from
the kit's models. You build the tables with:

```
make luts
```

This runs `python -m gaintk.sizing.sweep -o build/luts`, which sweeps each device and
length in ngspice (three runs at a time, `--jobs N` to change) and writes one file per
device and corner, such as build/luts/nfet_01v8_lvt_tt.npz. Each run keeps its deck and
log in a folder of its own under build/sweep_runs/full, and a failed run stops the build.
The tables are not committed. A build of commit 02da429 with 3 workers took 9.0 min on
this 8-core machine (170 ngspice runs) and wrote 20 tables of 74.4 MB in all.

| axis | values |
|---|---|
| device | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt |
| corner | tt (1.80 V, 27 C), ss (1.71 V, 85 C), ff (1.89 V, -40 C), sf and fs (1.80 V, 27 C) |
| l | 0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2 and 4 um, from 0.35 um for pfet_01v8_lvt as its bins require |
| vgs | 0 to 1.8 V in 25 mV |
| vds | 0.05 to 1.8 V in 50 mV |
| vsb | 0, 0.2, 0.4 and 0.6 V |

Voltages are magnitudes, so a PMOS table is read with positive numbers too. The device
is one finger of W = 5 um.

| array | unit | quantity |
|---|---|---|
| id_w | A/um | drain current per um of width |
| gm_id | 1/V | gm / ID |
| gds_id | 1/V | gds / ID |
| cgg_w | F/um | gate capacitance per um of width |
| ft | Hz | gm / (2 pi cgg) |
| vth | V | threshold voltage of the model |

Note that ngspice reports cgg of the kit's BSIM4 devices without the overlap
capacitances, so cgg_w adds cgso, cgdo and cgbo to it. Each file also holds its axes
and the device, corner, process, vdd, temp, W, the command that wrote it and the kit's
model library.

In a script you look a device up like this:

```python
from gaintk.sizing.gmid import load_table

table = load_table("nfet_01v8_lvt", "tt")
table.at("gm_id", l=0.5, vgs=0.62, vds=0.55, vsb=0.1)
table.size(gm_id=15, l=0.5, vds=0.6, current=10e-6)
```

`at` interpolates linearly between the grid points, with id_w and ft on a log scale
because they grow exponentially below threshold. A point outside the table raises
`TableError` and is never extrapolated. `vgs_for_gmid` searches only above the peak of
gm/ID. On part of the pfet_01v8 curves (every one at ff) gm/ID rises again somewhere
between 0.4 and 1.2 V of VGS, and a value that such a curve meets more than once above
its peak raises as well.
`size` returns VGS, the current per um, the exact width and its figures, and the number
of 5 um fingers rounded up.

The tests read only the slice in tests/cases/luts, which `python -m gaintk.sizing.sweep
--slice` writes: nfet_01v8_lvt at tt and ss, L of 0.5 and 1 um, VGS in 25 mV, VDS in
0.1 V and VSB of 0 and 0.2 V. One of them holds the look-up within 2 % of an ngspice
operating point between the grid points (L = 0.5 um, VGS = 0.62 V, VDS = 0.55 V,
VSB = 0.1 V).

# Attempts at wake_restart

The row wake_restart of signoff/integ1_wake.toml asks that the extracted integrator, enabled
again after a short power-down while it runs with a 0.4 V differential input and a
first-order loop's bits, wake up within 300 ns at ss devices with 1.71 V and -40 C, as the
specification's wake-up row asks of every enable. On the layout of commit 74cb694 it misses:
319.64 ns with PRE released 196.0 ns after the second request and 308.31 ns with PRE
released 209.7 ns after it (`make wake-restart` at commit 1380797).

Cause. A copy of the bench that also wrote vod, PRE, HOLD, CMC and VCMR, on the extraction
of commit 74cb694 with the request at 305.6 ns, read the output common mode 0.5 ns before
each phase end +4.25 mV from its settled value at the end of the phase 1 after PRE's
release and +22.55 mV at the end of the phase 2 before HOLD's release, where vod stepped
from -0.096 V to +0.218 V while the larger CMFB bank was still in the loop; then 17.64,
11.69 and 8.22 mV at the next phase ends. The larger bank reaches each output through a
1 um NMOS switch gated by HOLD, which passes an output that swings above the common mode
only in part at that corner, so the bank senses too low a common mode and drives the
outputs' common mode up.

## Attempt 1: transmission gates to the outputs

The four switches that join the larger bank's refresh nodes to the outputs were drawn as
transmission gates, nfet_01v8_lvt 1 um / 0.15 um with pfet_01v8_lvt 2 um / 0.35 um
(commit ee91f47). On its extraction `make wake-restart` gave 144.66 and 233.38 ns, and a
study at 17 conditions 80.7 to 233.4 ns after a short power-down and 144.2 to 233.5 ns from
the power-down state.

Left out. The AC bench gain_ac lost operating points. `gaintk sim integ1 --corners
tt,ss,ff,sf,fs --mc 40 --seed 7 --benches gain_ac` gave no figure in 47 of its 205 runs
at commit ee91f47, against 42 at commit 74cb694 (the same 42 as miss:gain_ac_in_samples),
and among them the nominal run at ff, where the schematic had found one at every corner
(miss:gain_ac_operating_point). A direct experiment showed the cause: the failing deck at
ff (vod = -1 V) found its operating point, 99.57 dB, once the four PMOS halves were removed
from a copy of its netlist, and of the nominal run and 10 samples at ff 8 failed with the
PMOS halves, 8 with pfet_01v8 2 um / 0.15 um in their place, 8 with 0.5 um long ones, 8
with their gates tied to VDD, and 4 without them. The PMOS halves are off in that bench. The change was left out whole,
with the router's wider spacing from the capacitor arrays that its drawing needed
(miss:router_wide_metal_spacing).

## Attempt 2: a shorter bias time

With t_bias at 140 ns instead of 160 ns (the sequencer's parameter in copies of the wake and
wake_restart benches, run by signoff sim on the extraction of commit 74cb694), the cold
wake-up at ss with PRE released 140.2 ns after the request took 488.79 ns, and the restart
with PRE released 186.0 ns after the second request 309.66 ns. The cold wake-up needs PRE
at least about 140 ns after the request, and the restart then still misses at the places
where PRE comes a period later, so no bias time serves both.

## Attempt 3: wider switches on the summing nodes or to the outputs alone

Each probe changed copies of the extraction of commit 74cb694 and of its schematic and ran
wake_restart at ss devices, 1.71 V and -40 C, with the second request at 291.7 ns to
341.9 ns, which places PRE's release 160 to 210 ns after it and the power-down at 137 to
187 ns. The unchanged extraction gives 333.51, 329.62 and 324.64 ns with the request at
291.7, 295.6 and 300.6 ns, and 319.64 ns at 305.6 ns.

| copy | request at 291.7 ns | 295.6 ns | 300.6 ns | 305.6 to 341.9 ns |
|---|---|---|---|---|
| the summing nodes' HOLD switches 4 um instead of 1 um | 308.55 | 304.65 | 299.66 | 258.35 to 294.66 |
| the same at 8 um | 308.52 | 304.62 | 299.62 | 233.32 to 294.62 |
| the larger bank's switches to the outputs 4 um | 308.47 | 304.59 | 299.61 | 258.36 to 294.62 |
| the same at 8 um | 158.53 | 154.64 | 274.58 | 269.60 at 305.6 ns |

Either alone leaves the output common mode 10 to 12 mV high at the first phase end after
HOLD's release, so the wake-up ends one phase later, at 600.2 ns, whatever the request's
place; the 8 um output switches alone hold at the four places tried, with 25 ns to spare.

## The mend: both

The larger bank's switches to the outputs are 4 um wide (integ1_sw_out, 4 fingers of
1 um), so that they pass an output above the common mode with four times the conductance,
and the summing nodes' HOLD switches 8 um (integ1_sw_sum, 8 fingers of 1 um), so that the
charge of the steps taken while HOLD is high mostly flows to VCM and vod steps less. On the
copies of the extraction of commit 74cb694, wake_restart took 108.37 to 133.51 ns at ss
devices with 1.71 V and -40 C, 99.66 to 119.60 ns at ss and 90.74 to 95.79 ns at ff devices
with 1.89 V and 85 C, with the request at nine places, after power-downs of up to 500 ns,
and the cold wake-up's worst, 258.79 ns at ss, stayed where it was. The block is drawn so;
the figures of its own extraction are in First integrator's layout.

On the listed misses of the AC benches: `gaintk sim integ1 --corners tt,ss,ff,sf,fs --mc 40
--seed 7 --benches gain_ac` at commit 4ca39ba gives no figure in 36 of its 205 runs (ff 22,
ss 6, fs 3, sf 3, tt 2, none of them nominal), against 42 at commit 74cb694. The stability
bench, in the datasheet's run at commit 4ca39ba, finds no operating point in samples 3 and
10 at fs, and does in copies of their decks with the output switches at 1 um; that is
miss:stability_operating_point.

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

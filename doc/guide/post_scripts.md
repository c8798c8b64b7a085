# Post scripts

The integrator's benches write their vectors with `wrdata` after `set wr_vecnames` and
`set wr_singlescale`, which gives a header of names and one time column. signoff runs a
post script from the project's root after each run, and the script reads NAME.txt in the
run's folder `$SIGNOFF_DIR`. You can also name the file or its folder:

```
python3 -m gaintk.sim.settle RUN_FOLDER --band 0.0008
python3 -m gaintk.sim.gain RUN_FOLDER/gain.txt --swing 1.0
```

| script | file and columns | figures |
|---|---|---|
| gaintk.sim.settle | settle.txt: time, vod, p2 | settle_ns, step_v |
| gaintk.sim.gain | gain.txt: time, vod, vid, vin, p1 | dc_gain_db, dc_gain_mid_db, gain_at_vod, gain_low_db, gain_low_at_vod, drift_uv |
| gaintk.sim.wake | wake.txt: time, ocm, scm, idd, req, and p1 and p2 with `--at-phase-ends` | wake_ns, ocm_settled_v, scm_settled_v, idd_settled_ma, and ocm_phase_mv with `--at-phase-ends` |
| gaintk.sim.weight | weight.txt: time, vod, vid, vin, vref, dp, p2 | cs_cf, g1_error_pct, offset_mv, fit_residual_pct |

Each script also gives three functions, through which `gaintk sim` measures the raw file
of a sample without a process of its own: `parse(options)` reads the options as the
command line does, `columns(arguments)` names the vectors that it reads, and
`figures(waves, arguments)` returns the figures that the script prints.

The settle script takes the longest high interval of p2 (above half its high level), which
must last 150 ns. Its rising 50 % point is t0, and the final value is vod 0.5 ns before the
last sample at which p2 is still at 90 % of its high level, because that sample already lies
on the falling edge, whose kick moves vod by a fraction of a mV. settle_ns runs from t0 to the last crossing
of the band around the final value (0.8 mV each way, `--band` in volts), and it is 0 when vod
stays inside the band. step_v is the final value less vod at t0.

The gain script samples vod, vid and vin 0.5 ns before the last sample of each p1 high
interval at 90 % of its high level, clear of the kick of the falling edge. The input sampled
in one p1 is integrated before the next, so the period that starts at a sample is quiet when
vin lies under 1 mV there and steps vod otherwise. The first quiet period starts the dwell,
and the steps before it only take vod to the start of the staircase. Each later step gives a
pair, the samples before and after its period.

The drift of a pair is the change of vid across the quiet period beside it, or the larger of
the two where there is one on each side. A pair with no quiet period beside it fails the run.
A pair that counts fails it when its drift exceeds 1 uV (`--drift` in volts), because its
step of vid would then carry the summing nodes' own settling, and when -dvod/dvid is not
positive. A step of vid under 5 uV (`--resolution` in volts) counts with the gain that one
such step would give, whatever its sign, which is the bench's floor.

The pairs that overlap -1 V to +1 V (`--swing`) count, and their samples must reach both
ends. dc_gain_db is the least of them in dB, dc_gain_mid_db is the pair nearest vod = 0, and
gain_at_vod is the middle vod of the least pair. gain_low_db is the pair whose middle lies
nearest vod = -1 V (minus `--swing`), which also counts, and gain_low_at_vod that middle.
drift_uv is the largest drift of the pairs that count, in uV.

The wake script times the wake-up from t_req, the 50 % rising point of REQ, which must rise
exactly once and stay high to the end of the file. ocm and scm are the common modes of the
outputs and of the summing nodes, and idd is the supply current (VDD plus IBIAS) in A. The
settled values are the means of ocm, scm and idd over the last 100 ns of the file
(`--settled` in seconds). The current is judged by its mean over the clock period before
each time (`--period`, 50 ns), so it is not judged in the first period of the file. With `--at-phase-ends`, which the wake bench uses, ocm and scm are judged at the end of each
phase of p1 and p2, 0.5 ns before the last sample at 90 % of its high level, and held in
between, because the clock edges kick them by tens of mV for a few ns. A time
is in band when ocm and scm lie within 10 mV of their settled values (`--band` in volts) and
the mean current within 5 % of its settled value (`--current-band` in %). wake_ns runs from
t_req to the point at which the waveforms enter the band for the last time, interpolated
between samples, and the script names the signal that entered last. It is 0 when the
waveforms are in band from t_req on. The run fails when the last sample is out of band,
when the final in-band interval is shorter than the settled time, and when the settled
current is not positive.

With `--at-phase-ends`, ocm_phase_mv is the mean of ocm at the ends of p1 less its mean at
the ends of p2, in mV, over the settled time at the end of the file. It shows a common mode
that moves with the phases, which a layout can cause through unequal coupling onto the
CMFB's switched capacitors. The run fails when p1 or p2 does not end in that time. The script
prints the step before it judges the wake-up, so a failed run's post.log still holds it, and
`gaintk.sim.wake.phase_step(waves)` reads it from any wake.txt.

The weight script measures Cs/Cf from each whole high interval of p2 (above half its high
level). vod and vid are the differential output and summing node, vin the differential
input, vref the differential reference and dp the phase that selects the reference's sign.
Sample a is the last sample before p2 rises through 50 %, and sample b the last sample at
which p2 is still at 90 % of its high level. Cs is taken to hold vin against VCM at a and the
selected reference against the summing nodes at b, and the charge on the summing node and
the top plate of Cs is conserved between them:

```
(vid_b - vod_b) - (vid_a - vod_a) = Cs/Cf x [(0 - vin_a) - (vid_b - vref_b)] + offset
```

where vref_b takes the sign of dp. The OTA's input error cancels because vid enters exactly,
and incomplete sampling or settling of the plates shows as a weight error. The script fits
a straight line over the last 4 transfers (`--transfers`), so that the switches' fixed charge
falls into the offset. It fails when p2 holds fewer whole intervals, when the step across Cs
in one of them is under 10 mV, or when the steps are too alike to separate the weight from
the offset. cs_cf is the slope, g1_error_pct its error against 0.25 (`--nominal`) in %,
offset_mv the offset on Cf in mV and fit_residual_pct the largest residual of the fit over
the largest charge in %.

A script exits with status 2 when its file is missing, empty or garbled, or lacks a
column, and with 1 when the waveform breaks a rule above. The message goes to stderr and
names the file. wrdata prints nine significant digits unless numdgt is set, and around an
event of a digital gate ngspice takes far smaller steps than that, so a row that repeats
the time of the row before it replaces that row. A time that goes back is an error.

gaintk.sim.decks lints a bench deck. It lists the lines that hold `reset`, `alterparam`,
`setseed` or a seed option, every device probe (`@m.xdut.xm1[gm]`), every probed net inside
a cell (`v(xdut.x1.n)`) and every probed net that is not on the instance line of the cell
under test.

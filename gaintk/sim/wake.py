# Wake-up from the enable request

import argparse
import bisect
import sys

from gaintk.sim.waves import (EDGE_GUARD_S, PhaseError, crossing, high_intervals, level, phase_ends, report,
                              value_at)

NAME = "wake"
SETTLED_S = 100e-9
PERIOD_S = 50e-9
BAND_V = 10e-3
CURRENT_BAND_PCT = 5.0
SIGNALS = ("ocm", "scm", "idd")


class Integral:
    """Running integral of a piecewise linear waveform, read at any time inside the file."""

    def __init__(self, time, values):
        self.time, self.values = time, values
        self.sums = [0.0]
        for i in range(1, len(time)):
            self.sums.append(self.sums[-1] + (time[i] - time[i - 1]) * (values[i] + values[i - 1]) / 2)

    def __call__(self, t):
        i = min(max(bisect.bisect_right(self.time, t) - 1, 0), len(self.time) - 2)
        t0, t1 = self.time[i], self.time[i + 1]
        v0 = self.values[i]
        vt = v0 + (self.values[i + 1] - v0) * (t - t0) / (t1 - t0)
        return self.sums[i] + (t - t0) * (v0 + vt) / 2

    def mean(self, start, end):
        return (self(end) - self(start)) / (end - start)


def describe(name, error, limit, final):
    """How far a signal lies from its settled value, against its band."""
    if name == "idd":
        return (f"the supply current's mean is {error / final * 100:+.3f} % from its settled value, "
                f"outside +/-{limit / final * 100:g} %")
    return f"{name} is {error * 1e3:+.3f} mV from its settled value, outside +/-{limit * 1e3:g} mV"


def request_edge(waves):
    """REQ's one rising 50 % crossing, which must be the last edge of the file."""
    time, req = waves["time"], waves["req"]
    spans = high_intervals(time, req, level(waves, "req") / 2)
    rising = [span for span in spans if span.rise is not None]
    if not rising:
        raise PhaseError(f"{waves.path}: REQ never rises, so there is no request to time the wake-up from")
    if len(rising) > 1:
        edges = ", ".join(f"{span.rise * 1e9:.3f} ns" for span in rising)
        raise PhaseError(f"{waves.path}: REQ rises {len(rising)} times (at {edges}), and a wake-up needs exactly one")
    span = rising[0]
    if span.fall is not None:
        raise PhaseError(f"{waves.path}: REQ falls again at {span.fall * 1e9:.3f} ns, before the end of the file")
    return span.rise


def hold_at_phase_ends(waves):
    """ocm and scm held from the end of one phase to the end of the next.

    The common modes carry clock-edge transients of tens of mV that last a few ns, while the
    next stage samples the outputs only at the ends of the phases."""
    ends = sorted(phase_ends(waves, "p1", EDGE_GUARD_S) + phase_ends(waves, "p2", EDGE_GUARD_S))
    if len(ends) < 2:
        raise PhaseError(f"{waves.path}: p1 and p2 end {len(ends)} times, too few to hold ocm and scm")
    for name in ("ocm", "scm"):
        values = list(waves[name])
        held = values[:ends[0]]
        for first, last in zip(ends, ends[1:] + [len(values)]):
            held += [values[first]] * (last - first)
        waves.columns[name] = held
    return ends


def phase_step(waves, settled=SETTLED_S):
    """Mean ocm at the ends of p1 less its mean at the ends of p2, over the settled time at the end of the file, V."""
    time, ocm = waves["time"], waves["ocm"]
    start = time[-1] - settled
    means = {}
    for name in ("p1", "p2"):
        ends = [i for i in phase_ends(waves, name, EDGE_GUARD_S) if time[i] >= start]
        if not ends:
            raise PhaseError(f"{waves.path}: {name} does not end in the last {settled * 1e9:g} ns, "
                             "so ocm cannot be compared between the ends of p1 and p2")
        means[name] = sum(ocm[i] for i in ends) / len(ends)
    return means["p1"] - means["p2"]


def wake(waves, settled=SETTLED_S, period=PERIOD_S, band=BAND_V, current_band=CURRENT_BAND_PCT,
         at_phase_ends=False):
    """Wake-up time in ns from REQ, and the settled ocm, scm and supply current."""
    if at_phase_ends:
        hold_at_phase_ends(waves)
    time = waves["time"]
    t_req = request_edge(waves)
    start, end = time[0], time[-1]

    # take the settled values over the end of the file
    if end - start <= max(settled, period):
        raise PhaseError(f"{waves.path}: the file lasts {(end - start) * 1e9:.3f} ns, no longer than the "
                         f"{settled * 1e9:g} ns of settled values or the {period * 1e9:g} ns clock period")
    integrals = {name: Integral(time, waves[name]) for name in SIGNALS}
    final = {name: integrals[name].mean(end - settled, end) for name in SIGNALS}
    if not final["idd"] > 0:
        raise PhaseError(f"{waves.path}: the settled supply current is {final['idd'] * 1e3:.6g} mA, "
                         "and it must be positive")
    limits = {"ocm": band, "scm": band, "idd": current_band / 100 * final["idd"]}

    # judge REQ's edge and every sample after it, the current by its mean over the last period
    def errors(t, i=None):
        found = {name: (waves[name][i] if i is not None else value_at(time, waves[name], t)) - final[name]
                 for name in ("ocm", "scm")}
        found["idd"] = integrals["idd"].mean(t - period, t) - final["idd"] if t >= start + period else 0.0
        return found

    first = bisect.bisect_right(time, t_req)
    times = [t_req] + time[first:]
    judged = [errors(t_req)] + [errors(time[i], i) for i in range(first, len(time))]
    outside = [k for k, found in enumerate(judged) if any(abs(found[n]) > limits[n] for n in SIGNALS)]

    # find the crossing into the band that opens the final interval
    if not outside:
        entry, last = t_req, None
    elif outside[-1] == len(times) - 1:
        found = judged[-1]
        names = ", ".join(describe(n, found[n], limits[n], final[n]) for n in SIGNALS if abs(found[n]) > limits[n])
        raise PhaseError(f"{waves.path}: still outside at the end, at {end * 1e9:.3f} ns ({names})")
    else:
        k = outside[-1]
        entries = {}
        for name in SIGNALS:
            before, after = judged[k][name], judged[k + 1][name]
            if abs(before) > limits[name]:
                edge = limits[name] if before > 0 else -limits[name]
                entries[name] = crossing(times[k], before, times[k + 1], after, edge)
        last = max(entries, key=entries.get)
        entry = entries[last]

    # the settled values must come from inside the final interval
    if end - entry < settled:
        raise PhaseError(f"{waves.path}: the final in-band interval lasts {(end - entry) * 1e9:.3f} ns, "
                         f"shorter than the {settled * 1e9:g} ns over which the settled values are taken")
    if last is None:
        print(f"{NAME}: REQ rises at {t_req * 1e9:.3f} ns, and ocm, scm and the supply current are in band "
              "from then on", flush=True)
    else:
        print(f"{NAME}: REQ rises at {t_req * 1e9:.3f} ns, and {last} enters the band last, "
              f"at {entry * 1e9:.3f} ns", flush=True)
    return (entry - t_req) * 1e9, final


def parse(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Wake-up time from the request REQ, from wake.txt.")
    parser.add_argument("path", nargs="?", help=f"{NAME}.txt or its folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--settled", type=float, default=SETTLED_S,
                        help="time at the end of the file over which the settled values are taken, s")
    parser.add_argument("--period", type=float, default=PERIOD_S,
                        help="clock period over which the supply current is averaged, s")
    parser.add_argument("--band", type=float, default=BAND_V, help="half width of the band of ocm and scm, V")
    parser.add_argument("--current-band", type=float, default=CURRENT_BAND_PCT,
                        help="half width of the band of the supply current, %% of its settled value")
    parser.add_argument("--at-phase-ends", action="store_true",
                        help="judge ocm and scm at the end of each phase of p1 and p2, held in between")
    arguments = parser.parse_args(argv)
    for option in ("settled", "period", "band", "current_band"):
        if not getattr(arguments, option) > 0:
            parser.error(f"--{option.replace('_', '-')} must be positive")
    return arguments


def columns(arguments):
    return ("ocm", "scm", "idd", "req") + (("p1", "p2") if arguments.at_phase_ends else ())


def figures(waves, arguments):
    # take the phase step first, so that post.log holds it when the wake-up fails
    step = None
    if arguments.at_phase_ends:
        step = phase_step(waves, arguments.settled)
        print(f"{NAME}: ocm at the ends of p1 lies {step * 1e3:+.3f} mV from ocm at the ends of p2", flush=True)
    wake_ns, final = wake(waves, arguments.settled, arguments.period, arguments.band, arguments.current_band,
                          arguments.at_phase_ends)
    found = {"wake_ns": f"{wake_ns:.4f}", "ocm_settled_v": f"{final['ocm']:.6f}",
             "scm_settled_v": f"{final['scm']:.6f}", "idd_settled_ma": f"{final['idd'] * 1e3:.6f}"}
    if step is not None:
        found["ocm_phase_mv"] = f"{step * 1e3:.4f}"
    return found


def main(argv=None):
    arguments = parse(argv)
    return report(NAME, arguments.path, columns(arguments), lambda waves: figures(waves, arguments))


if __name__ == "__main__":
    sys.exit(main())

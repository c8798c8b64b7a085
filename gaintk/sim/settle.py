# Settling of the integration phase

import argparse
import sys

from gaintk.sim.waves import (PhaseError, crossing, guarded, high_intervals, last_high_sample, level, report,
                              value_at)

NAME = "settle"
SHORTEST_PHASE_NS = 150.0
BAND_V = 0.8e-3


def window(waves):
    """The longest phase 2: its rising edge, the index of its last full-height sample and vod there."""
    time, vod, p2 = waves["time"], waves["vod"], waves["p2"]

    # find the longest phase 2, whole and long enough
    high = level(waves, "p2")
    spans = high_intervals(time, p2, high / 2)
    span = max(spans, key=lambda s: (s.fall if s.fall is not None else time[-1])
               - (s.rise if s.rise is not None else time[0]))
    if span.rise is None:
        raise PhaseError(f"{waves.path}: the longest high interval of p2 starts with the file, so it has no rising edge")
    if span.fall is None:
        raise PhaseError(f"{waves.path}: the longest high interval of p2 runs to the end of the file, "
                         "so it has no falling edge")
    length_ns = (span.fall - span.rise) * 1e9
    if length_ns < SHORTEST_PHASE_NS:
        raise PhaseError(f"{waves.path}: the longest phase 2 lasts {length_ns:.3f} ns, "
                         f"under the {SHORTEST_PHASE_NS:g} ns that settling needs")

    # take the final value just before the falling edge
    last = last_high_sample(p2, span, high)
    if last is None:
        raise PhaseError(f"{waves.path}: p2 never reaches 90 % of its high level between "
                         f"{span.rise * 1e9:.3f} ns and {span.fall * 1e9:.3f} ns")
    end = guarded(waves, "p2", last)
    return span, end, vod[end]


def settle(waves, band=BAND_V):
    """Settling time in ns and step in V of vod over the longest high interval of p2."""
    time, vod = waves["time"], waves["vod"]
    span, end, final = window(waves)
    t0 = span.rise
    start = value_at(time, vod, t0)

    # find the last crossing of the band's edge between t0 and the final sample
    times = [t0] + time[span.first:end + 1]
    errors = [start - final] + [v - final for v in vod[span.first:end + 1]]
    outside = [i for i, error in enumerate(errors) if abs(error) > band]
    if not outside:
        settled = t0
    else:
        i = outside[-1]
        edge = band if errors[i] > 0 else -band
        settled = crossing(times[i], errors[i], times[i + 1], errors[i + 1], edge)
    print(f"{NAME}: phase 2 from {t0 * 1e9:.3f} ns to {span.fall * 1e9:.3f} ns, "
          f"final value {final:.6f} V at {time[end] * 1e9:.3f} ns", flush=True)
    return (settled - t0) * 1e9, final - start


def parse(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Settling of vod over the longest phase 2, from settle.txt.")
    parser.add_argument("path", nargs="?", help=f"{NAME}.txt or its folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--band", type=float, default=BAND_V, help="half width of the band, V")
    arguments = parser.parse_args(argv)
    if not arguments.band > 0:
        parser.error("--band must be positive")
    return arguments


def columns(arguments):
    return ("vod", "p2")


def figures(waves, arguments):
    settle_ns, step_v = settle(waves, arguments.band)
    return {"settle_ns": f"{settle_ns:.4f}", "step_v": f"{step_v:.6f}"}


def main(argv=None):
    arguments = parse(argv)
    return report(NAME, arguments.path, columns(arguments), lambda waves: figures(waves, arguments))


if __name__ == "__main__":
    sys.exit(main())

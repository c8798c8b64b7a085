# Weight Cs/Cf of the first integrator from its charge transfers

import argparse
import sys
from dataclasses import dataclass

from gaintk.sim.waves import PhaseError, high_intervals, last_high_sample, level, report

NAME = "weight"
TRANSFERS = 4
NOMINAL = 0.25
SMALLEST_STEP_V = 10e-3


@dataclass
class Transfer:
    index: int
    time: tuple
    numerator: float
    denominator: float

    def name(self):
        return f"transfer {self.index} (p2 from {self.time[0] * 1e9:.3f} ns to {self.time[1] * 1e9:.3f} ns)"


def transfers(waves):
    """One transfer for each whole high interval of p2, from the sample before it rises to its last full sample.

    Cs is taken to hold the input pins' voltage against VCM at the end of phase 1 and the reference
    that DP selects against the summing nodes at the end of phase 2, so that incomplete sampling
    or settling of the plates shows as a weight error."""
    time, vod, vid, vin, vref, dp, p2 = (waves[name] for name in ("time", "vod", "vid", "vin", "vref", "dp", "p2"))
    high = level(waves, "p2")
    found = []
    for span in high_intervals(time, p2, high / 2):
        if span.rise is None or span.fall is None:
            continue
        a = span.first - 1
        b = last_high_sample(p2, span, high)
        if b is None:
            raise PhaseError(f"{waves.path}: p2 never reaches 90 % of its high level between "
                             f"{span.rise * 1e9:.3f} ns and {span.fall * 1e9:.3f} ns")

        # conserve the charge of the summing node and the top plate of Cs
        reference = vref[b] if dp[b] >= high / 2 else -vref[b]
        numerator = (vid[b] - vod[b]) - (vid[a] - vod[a])
        denominator = (0.0 - vin[a]) - (vid[b] - reference)
        found.append(Transfer(len(found), (span.rise, span.fall), numerator, denominator))
    return found


def weight(waves, count=TRANSFERS):
    """Cs/Cf fitted over the last count transfers, the offset in V on Cf, and the fit's largest residual in %.

    Each transfer moves Cs/Cf times its step plus a fixed charge (the switches' injection), so a
    straight-line fit over transfers of different steps separates the weight from that offset."""
    found = transfers(waves)
    if len(found) < count:
        raise PhaseError(f"{waves.path}: p2 holds {len(found)} whole high intervals, fewer than the "
                         f"{count} transfers to measure")
    used = found[-count:]

    # refuse a transfer that moves no charge
    for transfer in used:
        if abs(transfer.denominator) < SMALLEST_STEP_V:
            raise PhaseError(f"{waves.path}: no step to measure in {transfer.name()}: Cs sees a change of "
                             f"{transfer.denominator * 1e3:.3f} mV, under {SMALLEST_STEP_V * 1e3:g} mV")

    # fit numerator = ratio x denominator + offset
    steps = [transfer.denominator for transfer in used]
    moved = [transfer.numerator for transfer in used]
    if max(steps) - min(steps) < SMALLEST_STEP_V:
        raise PhaseError(f"{waves.path}: the last {count} transfers step Cs by {min(steps) * 1e3:.3f} mV to "
                         f"{max(steps) * 1e3:.3f} mV, too alike to separate the weight from an offset")
    n = len(used)
    mean_step, mean_moved = sum(steps) / n, sum(moved) / n
    slope = (sum((x - mean_step) * (y - mean_moved) for x, y in zip(steps, moved))
             / sum((x - mean_step) ** 2 for x in steps))
    offset = mean_moved - slope * mean_step
    if slope == 0:
        raise PhaseError(f"{waves.path}: vid - vod does not follow the steps of Cs over the last {count} "
                         "transfers, so Cf takes no charge")
    residual = max(abs(y - slope * x - offset) for x, y in zip(steps, moved)) / max(abs(y) for y in moved) * 100
    print(f"{NAME}: {n} of {len(found)} transfers, from {used[0].time[0] * 1e9:.3f} ns, steps "
          f"{' '.join(f'{x:.6f}' for x in steps)} V, moved {' '.join(f'{y:.6f}' for y in moved)} V", flush=True)
    return slope, offset, residual


def parse(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Weight Cs/Cf of the integrator's transfers, from weight.txt.")
    parser.add_argument("path", nargs="?", help=f"{NAME}.txt or its folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--transfers", type=int, default=TRANSFERS, help="last high intervals of p2 to fit, 2 or more")
    parser.add_argument("--nominal", type=float, default=NOMINAL, help="designed Cs/Cf")
    arguments = parser.parse_args(argv)
    if arguments.transfers < 2:
        parser.error("--transfers must be 2 or more")
    if not arguments.nominal > 0:
        parser.error("--nominal must be positive")
    return arguments


def columns(arguments):
    return ("vod", "vid", "vin", "vref", "dp", "p2")


def figures(waves, arguments):
    ratio, offset, residual = weight(waves, arguments.transfers)
    error = abs(ratio / arguments.nominal - 1) * 100
    return {"cs_cf": f"{ratio:.6f}", "g1_error_pct": f"{error:.4f}", "offset_mv": f"{offset * 1e3:.4f}",
            "fit_residual_pct": f"{residual:.4f}"}


def main(argv=None):
    arguments = parse(argv)
    return report(NAME, arguments.path, columns(arguments), lambda waves: figures(waves, arguments))


if __name__ == "__main__":
    sys.exit(main())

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

    @property
    def ratio(self):
        return self.numerator / self.denominator

    def name(self):
        return f"transfer {self.index} (p2 from {self.time[0] * 1e9:.3f} ns to {self.time[1] * 1e9:.3f} ns)"


def transfers(waves):
    """One transfer for each whole high interval of p2, from the sample before it rises to its last full sample."""
    time, vod, vid, top, bot, p2 = (waves[name] for name in ("time", "vod", "vid", "top", "bot", "p2"))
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
        numerator = (vid[b] - vod[b]) - (vid[a] - vod[a])
        denominator = (top[a] - bot[a]) - (top[b] - bot[b])
        found.append(Transfer(len(found), (span.rise, span.fall), numerator, denominator))
    return found


def weight(waves, count=TRANSFERS):
    """Mean Cs/Cf of the last count transfers and their spread in %."""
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

    ratios = [transfer.ratio for transfer in used]
    mean = sum(ratios) / len(ratios)
    if mean == 0:
        raise PhaseError(f"{waves.path}: vid - vod does not change over the last {count} transfers, "
                         "so Cf takes no charge")
    spread = (max(ratios) - min(ratios)) / abs(mean) * 100
    print(f"{NAME}: {len(used)} of {len(found)} transfers, from {used[0].time[0] * 1e9:.3f} ns, "
          f"Cs/Cf {' '.join(f'{ratio:.6f}' for ratio in ratios)}", flush=True)
    return mean, spread


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Weight Cs/Cf of the integrator's transfers, from weight.txt.")
    parser.add_argument("path", nargs="?", help=f"{NAME}.txt or its folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--transfers", type=int, default=TRANSFERS, help="last high intervals of p2 to use")
    parser.add_argument("--nominal", type=float, default=NOMINAL, help="designed Cs/Cf")
    arguments = parser.parse_args(argv)
    if arguments.transfers < 1:
        parser.error("--transfers must be 1 or more")
    if not arguments.nominal > 0:
        parser.error("--nominal must be positive")

    def measure(waves):
        ratio, spread = weight(waves, arguments.transfers)
        error = abs(ratio / arguments.nominal - 1) * 100
        return {"cs_cf": f"{ratio:.6f}", "g1_error_pct": f"{error:.4f}", "cs_cf_spread_pct": f"{spread:.4f}"}

    return report(NAME, arguments.path, ("vod", "vid", "top", "bot", "p2"), measure)

if __name__ == "__main__":
    sys.exit(main())

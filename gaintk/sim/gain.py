# Incremental gain of the OTA over the output swing

import argparse
import bisect
import math
import sys
from dataclasses import dataclass

from gaintk.sim.waves import PhaseError, phase_ends, report

NAME = "gain"
SWING_V = 1.0

# The simulator resolves the summing nodes to a few uV, so a smaller step of vid is noise.
# Such a pair counts with the gain that one resolution step would give, whatever its sign.
RESOLUTION_V = 5e-6

# Samples are taken this long before the last sample of each p1 at 90 % of its high level,
# because the falling edge itself kicks vid by an amount that grows with vod.
EDGE_GUARD_S = 0.5e-9


@dataclass
class Pair:
    index: int
    time: tuple
    vod: tuple
    vid: tuple

    resolution: float = RESOLUTION_V

    @property
    def resolved(self):
        return abs(self.vid[1] - self.vid[0]) >= self.resolution

    @property
    def gain(self):
        if not self.resolved:
            return abs(self.vod[1] - self.vod[0]) / self.resolution
        return -(self.vod[1] - self.vod[0]) / (self.vid[1] - self.vid[0])

    @property
    def db(self):
        return 20 * math.log10(self.gain)

    @property
    def middle(self):
        return (self.vod[0] + self.vod[1]) / 2

    def name(self):
        return (f"pair {self.index} (samples at {self.time[0] * 1e9:.3f} ns and {self.time[1] * 1e9:.3f} ns, "
                f"vod {self.vod[0]:.6f} V to {self.vod[1]:.6f} V, vid {self.vid[0]:.9f} V to {self.vid[1]:.9f} V)")


@dataclass
class Gains:
    least: Pair
    middle: Pair
    low: Pair
    inside: list


def gain(waves, swing=SWING_V, resolution=RESOLUTION_V):
    """The least incremental gain over the swing, and the gains nearest vod = 0 and vod = -swing."""
    time, vod, vid = waves["time"], waves["vod"], waves["vid"]

    # sample each p1 just before it falls
    ends = []
    high = max(waves["p1"])
    for end in phase_ends(waves, "p1"):
        guarded = bisect.bisect_right(time, time[end] - EDGE_GUARD_S) - 1
        if guarded < 0 or waves["p1"][guarded] < 0.9 * high:
            raise PhaseError(f"{waves.path}: no sample of p1 at its high level {EDGE_GUARD_S * 1e9:g} ns before "
                             f"the end at {time[end] * 1e9:.3f} ns")
        ends.append(guarded)
    if len(ends) < 2:
        raise PhaseError(f"{waves.path}: p1 ends {len(ends)} times, and a gain needs two samples")
    pairs = [Pair(k, (time[a], time[b]), (vod[a], vod[b]), (vid[a], vid[b]), resolution)
             for k, (a, b) in enumerate(zip(ends, ends[1:]))]

    # check that every resolved pair inverts
    for pair in pairs:
        if pair.vod[1] == pair.vod[0]:
            raise PhaseError(f"{waves.path}: vod does not change in {pair.name()}")
        if not pair.gain > 0:
            raise PhaseError(f"{waves.path}: dvod/dvid is not negative in {pair.name()}")

    # keep the pairs within the swing, which the samples must cover
    lowest, highest = min(vod[i] for i in ends), max(vod[i] for i in ends)
    if lowest > -swing or highest < swing:
        raise PhaseError(f"{waves.path}: range not covered: the samples of vod run from {lowest:.6f} V "
                         f"to {highest:.6f} V, short of -{swing:g} V to +{swing:g} V")
    inside = [pair for pair in pairs if min(pair.vod) <= swing and max(pair.vod) >= -swing]
    least = min(inside, key=lambda pair: pair.gain)
    middle = min(inside, key=lambda pair: abs(pair.middle))
    low = min(pairs, key=lambda pair: abs(pair.middle + swing))
    unresolved = sum(not pair.resolved for pair in inside)
    print(f"{NAME}: {len(ends)} samples, {len(inside)} of {len(pairs)} pairs within +/-{swing:g} V "
          f"({unresolved} with vid steps under {resolution * 1e6:g} uV), "
          f"least gain {least.gain:.6g} in {least.name()}", flush=True)
    return Gains(least, middle, low, inside)


def parse(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Least incremental gain of the OTA over its swing, from gain.txt.")
    parser.add_argument("path", nargs="?", help=f"{NAME}.txt or its folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--swing", type=float, default=SWING_V, help="differential output swing each way, V")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_V,
                        help="smallest step of vid that counts, V")
    arguments = parser.parse_args(argv)
    if not arguments.swing > 0:
        parser.error("--swing must be positive")
    if not arguments.resolution > 0:
        parser.error("--resolution must be positive")
    return arguments


def columns(arguments):
    return ("vod", "vid", "p1")


def figures(waves, arguments):
    found = gain(waves, arguments.swing, arguments.resolution)
    return {"dc_gain_db": f"{found.least.db:.4f}", "dc_gain_mid_db": f"{found.middle.db:.4f}",
            "gain_at_vod": f"{found.least.middle:.6f}", "gain_low_db": f"{found.low.db:.4f}",
            "gain_low_at_vod": f"{found.low.middle:.6f}"}


def main(argv=None):
    arguments = parse(argv)
    return report(NAME, arguments.path, columns(arguments), lambda waves: figures(waves, arguments))


if __name__ == "__main__":
    sys.exit(main())

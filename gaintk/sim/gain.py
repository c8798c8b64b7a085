# Incremental gain of the OTA over the output swing

import argparse
import math
import sys
from dataclasses import dataclass

from gaintk.sim.waves import EDGE_GUARD_S, PhaseError, phase_ends, report

NAME = "gain"
SWING_V = 1.0

# The simulator resolves the summing nodes to a few uV, so a smaller step of vid is noise.
# Such a pair counts with the gain that one resolution step would give, whatever its sign.
RESOLUTION_V = 5e-6

# A pair is refused where vid moves by more than this across a quiet period beside it,
# because the summing nodes are then still settling and the step would carry the drift.
DRIFT_V = 1e-6

# A period whose input lies under this is quiet. A 1 mV input moves vod by a quarter of that,
# which at 80 dB moves vid by 25 nV, far under the drift limit.
QUIET_V = 1e-3


@dataclass
class Quiet:
    time: tuple
    vid: tuple

    @property
    def drift(self):
        return abs(self.vid[1] - self.vid[0])

    def name(self):
        return f"the quiet period from {self.time[0] * 1e9:.3f} ns to {self.time[1] * 1e9:.3f} ns"


@dataclass
class Pair:
    index: int
    time: tuple
    vod: tuple
    vid: tuple
    beside: list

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

    @property
    def quiet(self):
        """The quiet period beside the pair in which vid drifts the most."""
        return max(self.beside, key=lambda quiet: quiet.drift)

    @property
    def drift(self):
        return self.quiet.drift

    def name(self):
        return (f"pair {self.index} (samples at {self.time[0] * 1e9:.3f} ns and {self.time[1] * 1e9:.3f} ns, "
                f"vod {self.vod[0]:.6f} V to {self.vod[1]:.6f} V, vid {self.vid[0]:.9f} V to {self.vid[1]:.9f} V)")


@dataclass
class Gains:
    least: Pair
    middle: Pair
    low: Pair
    inside: list
    judged: list

    @property
    def drift(self):
        return max(pair.drift for pair in self.judged)


def samples(waves):
    """Indices of the samples taken just before each end of p1, clear of the kick of its falling edge,
    which grows with vod."""
    ends = phase_ends(waves, "p1", EDGE_GUARD_S)
    if len(ends) < 2:
        raise PhaseError(f"{waves.path}: p1 ends {len(ends)} times, and a gain needs two samples")
    return ends


def pairs_of(waves, ends, resolution):
    """A pair for each step after the dwell, with the quiet periods on either side of it.

    The input sampled at the end of one p1 is integrated before the next, so the input at the
    first sample of a period tells whether the period steps vod or leaves it. The dwell starts
    at the first quiet period, and the steps before it only take vod to the staircase's start."""
    time, vod, vid, vin = waves["time"], waves["vod"], waves["vid"], waves["vin"]
    periods = list(zip(ends, ends[1:]))
    quiet = [abs(vin[a]) < QUIET_V for a, _ in periods]
    if not any(quiet):
        raise PhaseError(f"{waves.path}: the input is {QUIET_V * 1e3:g} mV or more at every sample, "
                         f"so there is no dwell and no quiet period")

    # pair each step after the dwell with its quiet neighbours
    pairs = []
    for k in range(quiet.index(True) + 1, len(periods)):
        if quiet[k]:
            continue
        a, b = periods[k]
        beside = [Quiet((time[periods[j][0]], time[periods[j][1]]), (vid[periods[j][0]], vid[periods[j][1]]))
                  for j in (k - 1, k + 1) if 0 <= j < len(periods) and quiet[j]]
        pair = Pair(len(pairs), (time[a], time[b]), (vod[a], vod[b]), (vid[a], vid[b]), beside, resolution)
        if not beside:
            raise PhaseError(f"{waves.path}: no quiet period beside {pair.name()}, so its drift is unknown")
        pairs.append(pair)
    if not pairs:
        raise PhaseError(f"{waves.path}: the input is under {QUIET_V * 1e3:g} mV at every sample after the dwell, "
                         f"so no period steps vod")
    return pairs


def gain(waves, swing=SWING_V, resolution=RESOLUTION_V, drift=DRIFT_V):
    """The least incremental gain over the swing, and the gains nearest vod = 0 and vod = -swing."""
    ends = samples(waves)
    pairs = pairs_of(waves, ends, resolution)

    # check that every step moves vod
    for pair in pairs:
        if pair.vod[1] == pair.vod[0]:
            raise PhaseError(f"{waves.path}: vod does not change in {pair.name()}")

    # keep the pairs within the swing, which the staircase must cover, and the one nearest -swing
    lowest, highest = min(min(pair.vod) for pair in pairs), max(max(pair.vod) for pair in pairs)
    if lowest > -swing or highest < swing:
        raise PhaseError(f"{waves.path}: range not covered: the pairs' samples of vod run from {lowest:.6f} V "
                         f"to {highest:.6f} V, short of -{swing:g} V to +{swing:g} V")
    inside = [pair for pair in pairs if min(pair.vod) <= swing and max(pair.vod) >= -swing]
    low = min(pairs, key=lambda pair: abs(pair.middle + swing))
    judged = inside + ([low] if low not in inside else [])

    # Judge only the pairs that give a figure, because past the swing's edge the output devices
    # leave saturation and vid may drift or step either way.
    for pair in judged:
        if pair.drift > drift:
            raise PhaseError(f"{waves.path}: vid drifts by {pair.drift * 1e6:.3f} uV, more than "
                             f"{drift * 1e6:g} uV, in {pair.quiet.name()} beside {pair.name()}")

    # check that every resolved pair inverts
    for pair in judged:
        if not pair.gain > 0:
            raise PhaseError(f"{waves.path}: dvod/dvid is not negative in {pair.name()}")

    least = min(inside, key=lambda pair: pair.gain)
    middle = min(inside, key=lambda pair: abs(pair.middle))
    found = Gains(least, middle, low, inside, judged)
    unresolved = sum(not pair.resolved for pair in inside)
    print(f"{NAME}: {len(ends)} samples, {len(inside)} of {len(pairs)} pairs within +/-{swing:g} V "
          f"({unresolved} with vid steps under {resolution * 1e6:g} uV), drift {found.drift * 1e6:.3f} uV "
          f"at most, least gain {least.gain:.6g} in {least.name()}", flush=True)
    return found


def parse(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Least incremental gain of the OTA over its swing, from gain.txt.")
    parser.add_argument("path", nargs="?", help=f"{NAME}.txt or its folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--swing", type=float, default=SWING_V, help="differential output swing each way, V")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_V,
                        help="smallest step of vid that counts, V")
    parser.add_argument("--drift", type=float, default=DRIFT_V,
                        help="largest change of vid across a quiet period beside a pair, V")
    arguments = parser.parse_args(argv)
    if not arguments.swing > 0:
        parser.error("--swing must be positive")
    if not arguments.resolution > 0:
        parser.error("--resolution must be positive")
    if not arguments.drift > 0:
        parser.error("--drift must be positive")
    return arguments


def columns(arguments):
    return ("vod", "vid", "vin", "p1")


def figures(waves, arguments):
    found = gain(waves, arguments.swing, arguments.resolution, arguments.drift)
    return {"dc_gain_db": f"{found.least.db:.4f}", "dc_gain_mid_db": f"{found.middle.db:.4f}",
            "gain_at_vod": f"{found.least.middle:.6f}", "gain_low_db": f"{found.low.db:.4f}",
            "gain_low_at_vod": f"{found.low.middle:.6f}", "drift_uv": f"{found.drift * 1e6:.4f}"}


def main(argv=None):
    arguments = parse(argv)
    return report(NAME, arguments.path, columns(arguments), lambda waves: figures(waves, arguments))


if __name__ == "__main__":
    sys.exit(main())

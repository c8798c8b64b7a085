# Phase margins of the OTA's loops

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass

from gaintk.sim.waves import PhaseError, WaveError, locate, read_spectrum

NAME = "stability"
MAIN = "main"
BOOSTERS = ("bpp", "bpn", "bnp", "bnn")

# Refuse a phase step wider than this between two points, since unwrapping it could land a turn off.
LARGEST_PHASE_STEP_DEG = 90.0

# The closed loop must have fallen this far below its low-frequency value by the end of the sweep.
# A sweep that stops inside the closed loop's band could miss its peak and show a margin it does not have.
SMALLEST_FALL_DB = 3.0


def second_order_margin(zeta):
    """Phase margin in degrees of the loop whose closed loop is second order with damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# A closed loop that does not peak has zeta of 1/sqrt(2) or more. Its margin is only known
# to be at least that of zeta = 1/sqrt(2), 65.5 deg, and this lower bound is what is printed.
UNPEAKED_MARGIN_DEG = second_order_margin(1 / math.sqrt(2))


@dataclass
class Margin:
    crossing: float
    margin: float


@dataclass
class Peak:
    peak: float
    margin: float


def decibels(ratio):
    return 20 * math.log10(ratio)


def megahertz(frequency):
    return f"{frequency / 1e6:.6g} MHz"


def unity_crossing(frequency, gains, i):
    """Fraction of the way from point i to i + 1 at which gains reaches 0 dB, and the frequency there."""
    fraction = gains[i] / (gains[i] - gains[i + 1])
    low, high = math.log10(frequency[i]), math.log10(frequency[i + 1])
    return fraction, 10 ** (low + fraction * (high - low))


def loop_margin(spectrum, name):
    """Unity-gain crossing of one loop's return ratio T, and the phase margin there."""
    where = f"{spectrum.path}: loop {name}"
    frequency, ratio = spectrum["frequency"], spectrum.response(name)
    zero = [f for f, value in zip(frequency, ratio) if value == 0]
    if zero:
        raise PhaseError(f"{where}: T is zero at {megahertz(zero[0])}")
    gains = [decibels(abs(value)) for value in ratio]

    # check that the loop starts with gain and negative feedback
    if max(gains) < 0:
        top = max(range(len(gains)), key=gains.__getitem__)
        raise PhaseError(f"{where}: |T| stays below 1 over the whole sweep, reaching at most {gains[top]:.3f} dB "
                         f"at {megahertz(frequency[top])}")
    if gains[0] < 0:
        raise PhaseError(f"{where}: |T| is {gains[0]:.3f} dB at the lowest frequency, {megahertz(frequency[0])}, "
                         "below 1, so the sweep does not start where the loop has gain")
    if ratio[0].real <= 0:
        raise PhaseError(f"{where}: T has a phase of {math.degrees(cmath.phase(ratio[0])):.2f} deg at the lowest "
                         f"frequency, {megahertz(frequency[0])}, so the loop does not start with negative feedback "
                         "(T must start positive)")

    # find the one crossing of unity
    crossings = [i for i in range(len(gains) - 1) if (gains[i] >= 0) != (gains[i + 1] >= 0)]
    if not crossings:
        raise PhaseError(f"{where}: |T| stays above 1 up to the highest frequency, {megahertz(frequency[-1])}, "
                         f"where it is {gains[-1]:.3f} dB")
    if len(crossings) > 1:
        places = ", ".join(megahertz(unity_crossing(frequency, gains, i)[1]) for i in crossings)
        raise PhaseError(f"{where}: |T| crosses 1 {len(crossings)} times (at {places}), but a margin needs "
                         "exactly one crossing")
    i = crossings[0]

    # unwrap the phase from the lowest frequency to the crossing
    phases = [math.degrees(cmath.phase(ratio[0]))]
    for k in range(1, i + 2):
        step = (math.degrees(cmath.phase(ratio[k])) - phases[-1] + 180) % 360 - 180
        if abs(step) > LARGEST_PHASE_STEP_DEG:
            raise PhaseError(f"{where}: the phase of T moves {step:.2f} deg from {megahertz(frequency[k - 1])} to "
                             f"{megahertz(frequency[k])}, more than {LARGEST_PHASE_STEP_DEG:g} deg, too far to "
                             "unwrap; sweep more points")
        phases.append(phases[-1] + step)

    # interpolate the crossing in log frequency and dB
    fraction, crossing = unity_crossing(frequency, gains, i)
    phase = phases[i] + fraction * (phases[i + 1] - phases[i])
    print(f"{NAME}: loop {name}: |T| {gains[0]:.3f} dB at {megahertz(frequency[0])}, 1 at {megahertz(crossing)} "
          f"with a phase of {phase:.3f} deg", flush=True)
    return Margin(crossing, 180 + phase)


def peak_margin(spectrum, name):
    """Peak of one closed-loop response H over its low-frequency value, and the margin of the
    second-order loop that peaks as much."""
    where = f"{spectrum.path}: response {name}"
    frequency, response = spectrum["frequency"], spectrum.response(name)
    low = abs(response[0])
    if low == 0:
        raise PhaseError(f"{where}: |H| is zero at the lowest frequency, {megahertz(frequency[0])}, "
                         "so it cannot be normalized")
    relative = [abs(value) / low for value in response]
    top = max(range(len(relative)), key=relative.__getitem__)
    peak = relative[top]

    # check that the sweep passes the closed loop's band
    if relative[-1] > 10 ** (-SMALLEST_FALL_DB / 20):
        raise PhaseError(f"{where}: |H| at the highest frequency, {megahertz(frequency[-1])}, is "
                         f"{decibels(relative[-1]):.3f} dB from its low-frequency value, not {SMALLEST_FALL_DB:g} dB "
                         f"below it, so the sweep may end before the peak (the largest so far is "
                         f"{decibels(peak):.3f} dB at {megahertz(frequency[top])})")

    # find zeta from the peak
    if peak > 1:
        zeta = math.sqrt((1 - math.sqrt(1 - 1 / peak ** 2)) / 2)
        margin = second_order_margin(zeta)
        print(f"{NAME}: response {name}: peak {decibels(peak):.3f} dB at {megahertz(frequency[top])}, "
              f"zeta {zeta:.4f}", flush=True)
    else:
        margin = UNPEAKED_MARGIN_DEG
        print(f"{NAME}: response {name}: no peaking, so the margin is at least {margin:.1f} deg", flush=True)
    return Peak(decibels(peak), margin)


def measure_file(path, required, measure):
    """Measure every complex column of one file, and give the columns, the results and the exit status."""
    try:
        spectrum = read_spectrum(path)
    except WaveError as error:
        print(f"{NAME}: cannot read: {error}", file=sys.stderr)
        return [], {}, 2
    frequency = spectrum["frequency"]
    names = [name for name in spectrum.columns if name in spectrum.complex_names]
    names += [name.lower() for name in required if name.lower() not in names]
    if not names:
        print(f"{NAME}: cannot read: {spectrum.path}: no complex column to measure", file=sys.stderr)
        return [], {}, 2
    print(f"{NAME}: {spectrum.path}: {len(frequency)} points from {megahertz(frequency[0])} to "
          f"{megahertz(frequency[-1])}, columns {' '.join(names)}", flush=True)

    results, status = {}, 0
    for name in names:
        try:
            if not re.fullmatch(r"\w+", name):
                raise WaveError(f"{spectrum.path}: column {name} cannot name a figure; give its vector a plain "
                                "name with let")
            results[name] = measure(spectrum, name)
        except WaveError as error:
            print(f"{NAME}: cannot read: {error}", file=sys.stderr)
            status = 2
        except PhaseError as error:
            print(f"{NAME}: FAIL {error}", file=sys.stderr)
            status = max(status, 1)
    return names, results, status


def least(path, figure, names, results):
    """Least margin over the named columns, or None with a failure when one of them has none."""
    broken = [name for name in names if name not in results]
    if broken:
        print(f"{NAME}: FAIL {path}: no {figure}, since {', '.join(broken)} gave no margin", file=sys.stderr)
        return None
    return min(results[name].margin for name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Phase margins of the OTA's main and booster loops, from the "
                                                 "return ratios of a loop-break bench and from the peaking of "
                                                 "closed-loop responses.")
    parser.add_argument("--loops", metavar="FILE",
                        help=f"return ratio T of each loop, a complex column each, or its folder holding {NAME}.txt "
                             f"(default: {NAME}.txt when --peaking is not given)")
    parser.add_argument("--peaking", metavar="FILE",
                        help="closed-loop response H of each loop, a complex column each, or its folder holding "
                             "peaking.txt")
    parser.add_argument("--loop-names", nargs="+", metavar="NAME", default=[MAIN, *BOOSTERS],
                        help="loops that the --loops file must hold; every complex column is measured")
    parser.add_argument("--peak-names", nargs="+", metavar="NAME", default=list(BOOSTERS),
                        help="responses that the --peaking file must hold; every complex column is measured")
    arguments = parser.parse_args(argv)
    if arguments.loops is None and arguments.peaking is None:
        arguments.loops = f"{NAME}.txt"
    status = 0

    # break each loop
    if arguments.loops is not None:
        path = locate(arguments.loops, NAME)
        names, margins, found = measure_file(path, arguments.loop_names, loop_margin)
        status = max(status, found)
        for name in names:
            if name in margins:
                print(f"pm_{name}_deg = {margins[name].margin:.4f}")
                print(f"fc_{name}_mhz = {margins[name].crossing / 1e6:.6g}")
        boosters = [name for name in names if name != MAIN]
        if boosters:
            margin = least(path, "pm_booster_deg", boosters, margins)
            if margin is None:
                status = max(status, 1)
            else:
                print(f"pm_booster_deg = {margin:.4f}")

    # judge each closed loop by its peaking
    if arguments.peaking is not None:
        path = locate(arguments.peaking, "peaking")
        names, peaks, found = measure_file(path, arguments.peak_names, peak_margin)
        status = max(status, found)
        for name in names:
            if name in peaks:
                print(f"pm_{name}_peak_deg = {peaks[name].margin:.4f}")
                print(f"peak_{name}_db = {peaks[name].peak:.4f}")
        if names:
            margin = least(path, "pm_booster_peak_deg", names, peaks)
            if margin is None:
                status = max(status, 1)
            else:
                print(f"pm_booster_peak_deg = {margin:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

# Settling waveforms side by side

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from gaintk.sim.waves import read


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        print("usage: plot_settle.py OUT.png LABEL settle.txt [LABEL settle.txt ...]", file=sys.stderr)
        return 2
    out, runs = argv[1], list(zip(argv[2::2], argv[3::2]))

    # plot each run's output from the last phase 2, where the step is made
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for label, path in runs:
        waves = read(path, ("vod", "p2"))
        time = [t * 1e9 for t in waves["time"]]
        half = 0.5 * max(waves["p2"])
        rises = [k for k in range(1, len(time)) if waves["p2"][k - 1] < half <= waves["p2"][k]]
        if not rises:
            print(f"plot_settle: {path} holds no rise of p2", file=sys.stderr)
            return 1
        start = time[rises[-1]]
        # take the final value 1 ns before phase 2 falls, clear of the edge's kick
        high = [t for t, p in zip(time, waves["p2"]) if p >= half][-1]
        final = [v for t, v in zip(time, waves["vod"]) if t <= high - 1][-1]
        print(f"plot_settle: {label} from {path}, phase 2 at {start:.2f} ns, final {final:.6f} V")
        shifted = [t - start for t in time]
        axes[0].plot(shifted, waves["vod"], label=label)
        axes[1].plot(shifted, [(v - final) * 1e3 for v in waves["vod"]], label=label)

    # mark the band
    for sign in (-1, 1):
        axes[1].axhline(sign * 0.8, color="grey", linewidth=0.8, linestyle="--")
    axes[0].set_ylabel("vod (V)")
    axes[1].set_ylabel("vod - final (mV)")
    axes[1].set_ylim(-5, 5)
    axes[1].set_xlim(-2, 40)
    axes[1].set_xlabel("time from phase 2 (ns)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plot_settle: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

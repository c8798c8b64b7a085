# Runner benchmark: one kit load per worker against one per sample

import argparse
import sys
import tempfile
import time
from pathlib import Path

from gaintk.sim import datasheet, runner, simulate

GOAL = 0.3


def timed(tasks, jobs):
    start = time.monotonic()
    found = runner.execute(tasks, jobs=jobs)
    return time.monotonic() - start, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall time of one bench over its samples, run by the runner and "
                                                 "run as one ngspice process per sample.")
    parser.add_argument("--bench", default="pd", help="bench of integ1 (default: pd, the shortest)")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=simulate.cores())
    arguments = parser.parse_args(argv)

    bench = runner.benches()[arguments.bench]
    tt = runner.corners()["tt"]
    netlist = simulate.render_schematic()
    figures = [row.figure for row in datasheet.spec_rows()]
    with tempfile.TemporaryDirectory() as folder:
        # the runner's own split: a share of the samples for each worker
        shared = runner.plan([bench], [tt], arguments.samples, 7, arguments.jobs, Path(folder) / "shared", netlist,
                             runner.overrides(), figures=figures)
        shared = [task for task in shared if task.samples]
        print(f"runner: {arguments.samples} samples of {bench.name} at tt in {len(shared)} processes on "
              f"{arguments.jobs} workers", flush=True)
        shared_s, shared_found = timed(shared, arguments.jobs)
        print(f"runner: {shared_s:.1f} s", flush=True)

        # one process for each sample, each loading the kit again
        single = runner.plan([bench], [tt], arguments.samples, 7, arguments.jobs, Path(folder) / "single", netlist,
                             runner.overrides(), split=arguments.samples, figures=figures)
        single = [task for task in single if task.samples]
        print(f"per sample: {len(single)} processes on {arguments.jobs} workers", flush=True)
        single_s, single_found = timed(single, arguments.jobs)
        print(f"per sample: {single_s:.1f} s", flush=True)

    failed = [result for result in shared_found + single_found if result.failure]
    for result in failed:
        print(f"FAILED sample {result.sample}: {result.failure}")
    same = {r.sample: r.figures for r in shared_found} == {r.sample: r.figures for r in single_found}
    print(f"ratio {shared_s / single_s:.3f} (goal {GOAL:g} or less); the two give "
          f"{'the same' if same else 'DIFFERENT'} figures", flush=True)
    return 1 if failed or not same else 0


if __name__ == "__main__":
    sys.exit(main())

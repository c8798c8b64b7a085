# Draw-time benchmark of the example primitives and of the integrator's layout

import contextlib
import io
import shlex
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from gaintk.cli import main

ROOT = Path(__file__).resolve().parent.parent
GOAL_S = 1.0
BLOCK_GOAL_S = 3.0


def example_calls():
    """The example calls exactly as make prims runs them."""
    listing = subprocess.run(["make", "-s", "-n", "prims"], cwd=ROOT, capture_output=True, text=True, check=True)
    calls = []
    for line in listing.stdout.splitlines():
        words = shlex.split(line)
        if "gaintk" in words:
            calls.append(words[words.index("gaintk") + 1:])
    if not calls:
        sys.exit("make -n prims lists no gaintk call")
    return calls


def main_loop():
    # warm up the imports and the kit tables once, so that each figure is the drawing alone
    with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
        main(["prim", "guardring", "-o", folder], standalone_mode=False)

    slow = 0
    for args in example_calls():
        name = args[args.index("--name") + 1] if "--name" in args else args[1]
        with tempfile.TemporaryDirectory() as folder:
            output = args.index("-o") + 1
            args = args[:output] + [folder] + args[output + 1:]
            start = time.perf_counter()
            with contextlib.redirect_stdout(io.StringIO()):
                main(args, standalone_mode=False)
            elapsed = time.perf_counter() - start
        slow += elapsed >= GOAL_S
        print(f"{name:14s} {elapsed:6.3f} s  (goal under {GOAL_S:g} s)", flush=True)

    # the integrator as make integ1 draws it: its primitives, placement, routing and the GDS
    from gaintk.blocks import integ1
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        _, block = integ1.write_layout(folder)
        elapsed = time.perf_counter() - start
    # over its goal the block's time is a listed miss (miss:integ1_draw_time), which does not fail the bench
    print(f"{'integ1':14s} {elapsed:6.3f} s  (goal under {BLOCK_GOAL_S:g} s"
          f"{'' if elapsed < BLOCK_GOAL_S else ', missed: miss:integ1_draw_time'}; {len(block.placed)} instances, "
          f"{len(block.router.routes)} nets, {block.area_um2:.0f} um2)", flush=True)
    return slow


if __name__ == "__main__":
    sys.exit(1 if main_loop() else 0)

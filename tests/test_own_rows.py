# The project's own rows of integ1 on the schematic

import os
import re
import subprocess

import pytest

from conftest import ROOT

CONFIG = "signoff/integ1.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SAMPLES = 20

# limits of the rows
MAIN_MARGIN_DEG = 60
BOOSTER_MARGIN_DEG = 45
SETTLING_NS = 20

LINE = re.compile(r"^(\w+) (\w+): (.*)$", re.M)


def signoff_sim(bench, corner, *extra):
    """Run one bench through signoff on the schematic and return what it printed."""
    print(f"signoff sim {bench} at {corner} {' '.join(extra)}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner, *extra],
                            cwd=ROOT, capture_output=True, text=True, env=os.environ, timeout=3600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def printed_figures(text, bench, corner):
    """The figures of the line 'BENCH CORNER: a=1, b=2' that signoff sim prints."""
    for name, where, rest in LINE.findall(text):
        if name == bench and where == corner:
            pairs = [item.split("=", 1) for item in rest.split(", ")]
            if not all(len(pair) == 2 for pair in pairs):
                pytest.fail(f"{bench} at {corner}: cannot read {rest!r}")
            return {key: float(value) for key, value in pairs}
    pytest.fail(f"{bench} at {corner} printed no figures:\n{text}")


def sample_values(bench, corner, figure):
    """A figure of every sample of the last signoff sim of a bench, from the samples' post logs."""
    folder = ROOT / "build" / "signoff" / f"integ1.sim.{bench}" / "spec" / bench
    values = []
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        found = re.findall(rf"^{figure} = (\S+)$", (run / "post.log").read_text(), re.M)
        assert len(found) == 1, f"{run}/post.log holds {len(found)} values of {figure}"
        values.append((run.name, float(found[0])))
    return values


def test_printed_figures_are_read():
    text = "stability ss: pm_main_deg=84.5, pm_booster_deg=54.1\nrow x, met\n"
    assert printed_figures(text, "stability", "ss") == {"pm_main_deg": 84.5, "pm_booster_deg": 54.1}


@pytest.mark.parametrize("text", ["stability tt: pm_main_deg=84.5\n", "stability ss: pm_main_deg\n", ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(pytest.fail.Exception):
        printed_figures(text, "stability", "ss")


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_loops_keep_their_margins(corner):
    found = printed_figures(signoff_sim("stability", corner), "stability", corner)
    print(f"stability at {corner}: main {found['pm_main_deg']} deg, least booster {found['pm_booster_deg']} deg",
          flush=True)
    assert found["pm_main_deg"] >= MAIN_MARGIN_DEG
    assert found["pm_booster_deg"] >= BOOSTER_MARGIN_DEG


@pytest.mark.slow
@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_settling_holds_in_samples(corner):
    signoff_sim("settle", corner, "--samples", str(SAMPLES))
    values = sample_values("settle", corner, "settle_ns")
    print(f"settling at {corner} in {len(values)} samples: {min(v for _, v in values):.3f} to "
          f"{max(v for _, v in values):.3f} ns", flush=True)
    assert len(values) == SAMPLES
    assert all(value <= SETTLING_NS for _, value in values), values

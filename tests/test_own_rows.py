# The project's own rows of integ1 on the schematic

import re

import pytest

from conftest import SignoffOutputError, signoff_figures, signoff_sim

CONFIG = "signoff/integ1.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SAMPLES = 20

# limits of the rows
MAIN_MARGIN_DEG = 60
BOOSTER_MARGIN_DEG = 45
SETTLING_NS = 20


def bench_figures(bench, corner, out):
    """Run one bench at one corner and return the figures that it printed."""
    result = signoff_sim(CONFIG, bench, "--corner", corner, out=out)
    assert result.returncode == 0, result.stdout + result.stderr
    try:
        found = signoff_figures(result.stdout, corner)
    except SignoffOutputError as error:
        pytest.fail(str(error))
    if bench not in found:
        pytest.fail(f"{bench} at {corner} printed no figures:\n{result.stdout}")
    return found[bench]


def sample_values(out, bench, corner, figure):
    """A figure of every sample of a run, from the samples' post logs."""
    values = []
    for run in sorted((out / "spec" / bench).glob(f"{corner}_sample_*")):
        found = re.findall(rf"^{figure} = (\S+)$", (run / "post.log").read_text(), re.M)
        assert len(found) == 1, f"{run}/post.log holds {len(found)} values of {figure}"
        values.append((run.name, float(found[0])))
    return values


def test_sample_values_are_read(tmp_path):
    for k, value in enumerate((12.5, 19.0), start=1):
        run = tmp_path / "spec" / "settle" / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"settle: phase 2\nsettle_ns = {value}\nstep_v = 0.8\n")
    assert sample_values(tmp_path, "settle", "tt", "settle_ns") == [("tt_sample_1", 12.5), ("tt_sample_2", 19.0)]


@pytest.mark.parametrize("text", ["settle: phase 2\n", "settle_ns = 12.5\nsettle_ns = 13.0\n"])
def test_missing_or_doubled_sample_figure_fails(tmp_path, text):
    run = tmp_path / "spec" / "settle" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    with pytest.raises(AssertionError):
        sample_values(tmp_path, "settle", "tt", "settle_ns")


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_loops_keep_their_margins(schematic, tmp_path, corner):
    found = bench_figures("stability", corner, tmp_path / "sim")
    print(f"stability at {corner}: main {found['pm_main_deg']} deg, least booster {found['pm_booster_deg']} deg",
          flush=True)
    assert found["pm_main_deg"] >= MAIN_MARGIN_DEG
    assert found["pm_booster_deg"] >= BOOSTER_MARGIN_DEG


@pytest.mark.slow
@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_settling_holds_in_samples(schematic, tmp_path, corner):
    out = tmp_path / "sim"
    result = signoff_sim(CONFIG, "settle", "--corner", corner, "--samples", str(SAMPLES), out=out)
    assert result.returncode == 0, result.stdout + result.stderr
    values = sample_values(out, "settle", corner, "settle_ns")
    assert len(values) == SAMPLES, values
    print(f"settling at {corner} in {len(values)} samples: {min(v for _, v in values):.3f} to "
          f"{max(v for _, v in values):.3f} ns", flush=True)
    assert all(value <= SETTLING_NS for _, value in values), values

# The runner's nominal figures at tt against signoff's

# signoff run simulates the extracted block, so signoff sim runs every bench of the schematic at tt
# here, to be compared with the runner's figures on the same schematic.

import math

import pytest

from conftest import SignoffOutputError, signoff_figures, signoff_sim
from gaintk.sim import datasheet, runner

BENCHES = ("gain", "settle", "supply", "pd", "wake", "weight", "gain_ac", "stability")

# the step that each figure can be read to: the benches' printed digits and their time steps
RESOLUTION = {
    "dc_gain_db": 0.01, "dc_gain_mid_db": 0.01, "gain_low_db": 0.01, "gain_at_vod": 1e-4, "gain_low_at_vod": 1e-4,
    "drift_uv": 0.01,
    "settle_ns": 0.01, "step_v": 1e-5, "top_peak_v": 1e-5, "switch_peak_v": 1e-5,
    "idd_ma": 1e-5, "ipd_ua": 1e-6,
    "wake_ns": 0.05, "ocm_settled_v": 1e-5, "scm_settled_v": 1e-5, "idd_settled_ma": 1e-5, "ocm_phase_mv": 0.01,
    "cs_cf": 1e-5, "g1_error_pct": 1e-3, "offset_mv": 1e-3, "fit_residual_pct": 1e-3,
    "ac_gain_mid_db": 0.01, "ac_gain_low_db": 0.01, "ac_vod_mid": 1e-5, "ac_vod_low": 1e-5,
}
STABILITY_DEG = 0.1


def resolution(name, value=0.0):
    if name.endswith("_deg"):
        return STABILITY_DEG
    if name.startswith("peak_") and name.endswith("_db"):
        return 0.05
    if name.endswith("_mhz"):
        return 0.01 * abs(value)
    return RESOLUTION.get(name)


@pytest.fixture(scope="module")
def runner_figures(tmp_path_factory, schematic):
    every = runner.benches()
    tt = runner.corners()["tt"]
    tasks = runner.plan(list(every.values()), [tt], 0, 7, 8, tmp_path_factory.mktemp("runner"), schematic,
                        runner.overrides(), figures=[row.figure for row in datasheet.spec_rows()])
    done = runner.execute(tasks, jobs=len(tasks))
    for result in done:
        print(f"runner {result.bench} tt: {result.failure or result.figures}", flush=True)
    return {result.bench: result for result in done}


@pytest.fixture(scope="module")
def signoff_tt(tmp_path_factory, schematic):
    result = signoff_sim("signoff/integ1.toml", *BENCHES, "--corner", "tt", "--samples", "0",
                         out=tmp_path_factory.mktemp("signoff"))
    print(result.stdout[-4000:], flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
    try:
        found = signoff_figures(result.stdout, "tt")
    except SignoffOutputError as error:
        pytest.fail(str(error))
    return found


def rounding(value):
    """Half a step in the fifth significant digit, to which signoff sim prints its figures."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 4) if value else 0.0


def differences(mine, theirs):
    """Figures that both give and that differ by more than their resolution and signoff's rounding,
    and the count compared."""
    found, compared = [], 0
    for name, value in sorted(mine.items()):
        step = resolution(name, value)
        if name not in theirs or step is None:
            continue
        compared += 1
        if abs(value - theirs[name]) > step + rounding(theirs[name]):
            found.append(f"{name}: runner {value:g}, signoff {theirs[name]:g}, resolution {step:g}")
    return found, compared


def test_resolution_catches_a_difference():
    assert differences({"settle_ns": 12.62}, {"settle_ns": 12.6204}) == ([], 1)
    assert differences({"settle_ns": 12.64}, {"settle_ns": 12.6204})[0]
    assert differences({"settle_ns": 12.6204}, {"settle_ns": 12.64})[0]
    assert differences({"pm_main_deg": 81.0}, {"pm_main_deg": 81.3})[0]
    assert differences({"idd_settled_ma": 1.27547}, {"idd_settled_ma": 1.2755}) == ([], 1)
    assert differences({"idd_settled_ma": 1.2753}, {"idd_settled_ma": 1.2755})[0]


@pytest.mark.slow
@pytest.mark.parametrize("bench", BENCHES)
def test_the_runner_gives_signoffs_figure_at_tt(runner_figures, signoff_tt, bench):
    result = runner_figures[bench]
    assert not result.failure, result.failure
    theirs = signoff_tt.get(bench)
    assert theirs, f"signoff printed nothing for {bench}"
    found, compared = differences(result.figures, theirs)
    print(f"{bench}: {compared} figures compared", flush=True)
    assert compared >= 1
    for row in datasheet.spec_rows():
        if row.bench == bench:
            assert row.key in theirs and resolution(row.key) is not None
    assert found == []

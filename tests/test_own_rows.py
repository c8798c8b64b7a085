# The project's own rows of integ1 on the schematic

# The rows in mismatch samples are rows of signoff/integ1_samples.toml, run outside CI.

import pytest

from conftest import SignoffOutputError, signoff_figures, signoff_sim

CONFIG = "signoff/integ1.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# limits of the rows
MAIN_MARGIN_DEG = 60
BOOSTER_MARGIN_DEG = 45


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


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_loops_keep_their_margins(schematic, tmp_path, corner):
    found = bench_figures("stability", corner, tmp_path / "sim")
    print(f"stability at {corner}: main {found['pm_main_deg']} deg, least booster {found['pm_booster_deg']} deg",
          flush=True)
    assert found["pm_main_deg"] >= MAIN_MARGIN_DEG
    assert found["pm_booster_deg"] >= BOOSTER_MARGIN_DEG

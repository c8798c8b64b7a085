# Sweep generator of the gm/ID tables

import numpy as np
import pytest

from conftest import ROOT
from gaintk.sizing import sweep
from gaintk.sizing.gmid import load_table, table_name
from gaintk.sizing.sweep import CORNERS, SLICE, Grid, Run, SweepError

CASES = ROOT / "tests" / "cases" / "luts"
NMOS = Run("nfet_01v8_lvt", CORNERS["tt"], 0.5, SLICE)
PMOS = Run("pfet_01v8", CORNERS["ss"], 1, SLICE)


def rows(run, vgs_count=2, vds_count=2, tweak=None):
    """A wrdata file of a sweep of vgs_count by vds_count points with plausible values."""
    s = run.sign
    lines = [" ".join(["v-sweep", *run.vectors])]
    for vds in range(vds_count):
        for vgs in range(vgs_count):
            g, d = s * 0.05 * vgs, s * (0.1 + 0.1 * vds)
            values = [g, g, d, 1e-6, 1e-5, 1e-7, 1e-15, 1e-16, 1e-16, 0.0, 0.5]
            lines.append(" ".join(f"{v:.8e}" for v in values))
    if tweak:
        lines = tweak(lines)
    return "\n".join(lines) + "\n"


def small(run):
    grid = Grid(run.grid.devices, run.grid.corners, run.grid.lengths,
                sweep.Sweep(0, 0.05, 0.05), sweep.Sweep(0.1, 0.2, 0.1), (0, 0.2))
    return Run(run.device, run.corner, run.length, grid)


# decks

def test_deck_of_nmos():
    text = sweep.deck(NMOS, "/kit/sky130.lib.spice")
    assert "set num_threads=1" in text
    assert "XM d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1" in text
    assert "@m.xm.msky130_fd_pr__nfet_01v8_lvt[gm]" in text
    assert "dc VG 0 1.8 0.025 VD 0.1 1.8 0.1" in text
    assert "alter VB dc=-0.2" in text and ".temp 27" in text


def test_deck_of_pmos_flips_signs():
    text = sweep.deck(PMOS, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice ss" in text and ".temp 85" in text
    assert "dc VG 0 -1.8 -0.025 VD -0.1 -1.8 -0.1" in text
    assert "alter VB dc=0.2" in text


def test_lengths_follow_the_kit_bins():
    assert sweep.FULL.lengths_of("pfet_01v8_lvt")[0] == 0.35
    assert sweep.FULL.lengths_of("nfet_01v8")[0] == 0.15


# ngspice output

def test_data_reads(tmp_path):
    run = small(NMOS)
    (tmp_path / "vsb0.txt").write_text(rows(run))
    columns = sweep.read_data(tmp_path / "vsb0.txt", run.vectors, 4)
    table = sweep.quantities(columns, run)
    assert table["gm_id"].shape == (2, 2)
    assert table["gm_id"][0, 0] == pytest.approx(10.0)
    assert table["cgg_w"][0, 0] == pytest.approx(1.2e-15 / 5)


def test_data_of_pmos_reads(tmp_path):
    run = small(PMOS)
    (tmp_path / "vsb0.txt").write_text(rows(run))
    assert sweep.quantities(sweep.read_data(tmp_path / "vsb0.txt", run.vectors, 4), run)["id_w"][1, 1] == 2e-7


@pytest.mark.parametrize("case, tweak, message", [
    ("missing vector", lambda lines: [lines[0].replace("[gds]", "[gdx]")] + lines[1:], "gds"),
    ("unparsed line", lambda lines: lines[:2] + ["Error: no such vector"] + lines[3:], "unparsed"),
    ("short line", lambda lines: lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:], "unparsed"),
    ("NaN", lambda lines: lines[:2] + [lines[2].replace("1.00000000e-06", "nan", 1)] + lines[3:], "unparsed"),
    ("missing row", lambda lines: lines[:-1], "3 rows"),
    ("extra row", lambda lines: lines + [lines[-1]], "5 rows"),
])
def test_garbled_data_raises(tmp_path, case, tweak, message):
    run = small(NMOS)
    (tmp_path / "vsb0.txt").write_text(rows(run, tweak=tweak))
    with pytest.raises(SweepError, match=message):
        sweep.read_data(tmp_path / "vsb0.txt", run.vectors, 4)


def test_missing_data_raises(tmp_path):
    with pytest.raises(SweepError, match="no data"):
        sweep.read_data(tmp_path / "vsb0.txt", NMOS.vectors, 4)


def test_voltages_off_the_grid_raise(tmp_path):
    run = small(NMOS)
    (tmp_path / "vsb0.txt").write_text(rows(run, tweak=lambda lines: [line.replace("1.00000000e-01", "1.10000000e-01") for line in lines]))
    with pytest.raises(SweepError, match="swept voltages"):
        sweep.quantities(sweep.read_data(tmp_path / "vsb0.txt", run.vectors, 4), run)


def test_current_that_is_not_positive_raises(tmp_path):
    run = small(NMOS)
    (tmp_path / "vsb0.txt").write_text(rows(run, tweak=lambda lines: lines[:3] + [lines[3].replace(" 1.00000000e-06", " -1.00000000e-06", 1)] + lines[4:]))
    with pytest.raises(SweepError, match="VGS = 0 V, VDS = 0.2 V is not positive"):
        sweep.quantities(sweep.read_data(tmp_path / "vsb0.txt", run.vectors, 4), run)


LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


@pytest.mark.parametrize("text, message", [
    (LOG + LOG + "Error: no such vector x\n", "no such vector"),
    (LOG, "1 analyses, not 2"),
    (LOG + LOG.replace("TEMP = 27", "TEMP = 85"), "85 C, not 27 C"),
    (LOG + "doAnalyses: TRAN:  Timestep too small\n" + LOG, "too small"),
])
def test_bad_log_raises(text, message):
    with pytest.raises(SweepError, match=message):
        sweep.check_log(text, small(NMOS))


def test_clean_log_passes():
    sweep.check_log(LOG + LOG, small(NMOS))


# generator against the committed slice

def test_generator_writes_the_committed_slice(tmp_path):
    grid = Grid(("nfet_01v8_lvt",), ("tt",), (0.5, 1), SLICE.vgs, SLICE.vds, SLICE.vsb)
    written = sweep.build(grid, tmp_path / "luts", tmp_path / "runs", jobs=2, command="test")
    assert [path.name for path in written] == [table_name("nfet_01v8_lvt", "tt")]
    fresh, committed = load_table("nfet_01v8_lvt", "tt", tmp_path / "luts"), load_table("nfet_01v8_lvt", "tt", CASES)
    rows_ = [int(np.flatnonzero(np.isclose(committed.axes["l"], l))[0]) for l in (0.5, 1)]
    for name in ("id_w", "gm_id", "gds_id", "cgg_w", "ft", "vth"):
        np.testing.assert_allclose(fresh.values[name], committed.values[name][rows_], rtol=1e-12, err_msg=name)
    assert (tmp_path / "runs" / "nfet_01v8_lvt_tt_l0p5" / "ngspice.log").is_file()

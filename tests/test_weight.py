# Weight post script

import math

import pytest

from gaintk.pdk import sky130
from gaintk.sim.waves import read
from gaintk.sim.weight import transfers
from test_post import cli, figures, trapezoid, write

NS = 1e-9
DT = 0.1 * NS
HIGH = 1.8
PERIOD_NS = 50
INPUTS = (0.2, -0.1, 0.15, -0.25, 0.05, 0.3, -0.2, 0.1)
REFERENCES = (-0.8, 0.8)


def transfer_case(path, ratios, inputs=INPUTS, errors=None, tau_ns=2.0, offset=0.0, references=REFERENCES):
    """One period per ratio, in 0.1 ns steps: p2 rises at 25 ns and falls at 49 ns with 0.1 ns edges.

    While p2 is low, Cs holds the input against VCM. While it is high, it holds the reference that
    dp selects against the summing node, and vod conserves the charge at every sample, less offset
    on Cf for each transfer. errors gives the OTA's input error at the ends of phase 1 and phase 2,
    which vid settles between.
    """
    errors = errors or [(0.0, 0.0)] * len(ratios)
    columns = {name: [] for name in ("time", "vod", "vid", "vin", "vref", "dp", "p2")}
    out = 0.0
    for k, ratio in enumerate(ratios):
        start = k * PERIOD_NS * NS
        vin, ref = inputs[k % len(inputs)], references[k % 2]
        sampled, settled = errors[k]
        for step in range(round(PERIOD_NS * NS / DT)):
            t = start + step * DT
            phase = trapezoid(t, start + 25 * NS, start + 49 * NS)
            if step <= 250:
                values = (out, sampled)
            elif step <= 490:
                # settle vid and move the charge onto Cf
                x = (step - 250) * DT
                error = settled + (sampled - settled) * math.exp(-x / (tau_ns * NS))
                charge = ratio * ((0.0 - vin) - (error - ref)) + offset + (sampled - out)
                values = (error - charge, error)
                held = values
            else:
                values = held
            row = (t,) + values + (vin, abs(ref), phase if ref > 0 else 0.0, phase)
            for name, value in zip(columns, row):
                columns[name].append(value)
        out = held[0]
    return write(path, columns)


def run_weight(path, *args):
    result = cli("weight", path, *args)
    assert result.returncode == 0, result.stderr
    print(result.stdout, flush=True)
    return figures(result.stdout)


def fails(path, says, *args, code=1):
    result = cli("weight", path, *args)
    print(result.stderr, flush=True)
    assert result.returncode == code
    assert says in result.stderr and str(path) in result.stderr


@pytest.mark.parametrize("ratio, error", [(0.25, 0.0), (0.2495, 0.2), (0.2505, 0.2), (0.24948, 0.208),
                                          (0.25052, 0.208), (4.0, 1500.0)],
                         ids=["nominal", "low_limit", "high_limit", "just_past_low", "just_past_high", "swapped"])
def test_known_ratio(tmp_path, ratio, error):
    values = run_weight(transfer_case(tmp_path / "weight.txt", [ratio] * 6))
    assert values["cs_cf"] == pytest.approx(ratio, abs=1e-6)
    assert values["g1_error_pct"] == pytest.approx(error, abs=1e-4)
    assert values["fit_residual_pct"] == pytest.approx(0, abs=1e-4)
    assert values["offset_mv"] == pytest.approx(0, abs=1e-6)
    if ratio in (0.24948, 0.25052):
        assert values["g1_error_pct"] > 0.2


def test_input_error_of_the_ota_is_removed(tmp_path):
    # vid ends phase 1 at +1 mV and phase 2 at -3 mV, settling from one to the other
    errors = [(1e-3 * (k + 1), -3e-3 * (k + 1)) for k in range(6)]
    path = transfer_case(tmp_path / "weight.txt", [0.25] * 6, errors=errors)
    values = run_weight(path)
    assert values["cs_cf"] == pytest.approx(0.25, abs=1e-6)
    assert values["g1_error_pct"] == pytest.approx(0, abs=1e-4)

    # the same transfers read with vid taken as VCM miss by far more than the limit
    waves = read(path)
    waves.columns["vid"] = [0.0] * len(waves["time"])
    misses = [abs(t.numerator / t.denominator / 0.25 - 1) * 100 for t in transfers(waves)[-4:]]
    print(f"without vid: {', '.join(f'{miss:.2f} %' for miss in misses)}", flush=True)
    assert min(misses) > 1


@pytest.mark.parametrize("offset_mv", [2.0, -2.0])
def test_offset_charge_is_separated(tmp_path, offset_mv):
    # a fixed charge on Cf in every transfer reads as an offset, not as a weight error
    values = run_weight(transfer_case(tmp_path / "weight.txt", [0.25] * 6, offset=offset_mv * 1e-3))
    assert values["cs_cf"] == pytest.approx(0.25, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(offset_mv, abs=1e-6)

    # taken one transfer at a time, the same offset would read as an error over the limit
    waves = read(tmp_path / "weight.txt")
    misses = [abs(t.numerator / t.denominator / 0.25 - 1) * 100 for t in transfers(waves)[-4:]]
    assert max(misses) > 0.2


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_unequal_transfers_leave_a_residual(tmp_path, order):
    last = [0.2495, 0.25, 0.25, 0.2505]
    if order == "falling":
        last.reverse()
    values = run_weight(transfer_case(tmp_path / "weight.txt", [0.3, 0.3] + last))
    assert values["cs_cf"] == pytest.approx(0.25, abs=2e-4)
    assert values["fit_residual_pct"] > 0.01


def test_transfers_option(tmp_path):
    path = transfer_case(tmp_path / "weight.txt", [0.3, 0.3, 0.25, 0.25, 0.25, 0.25])
    assert run_weight(path)["cs_cf"] == pytest.approx(0.25, abs=1e-6)
    assert run_weight(path, "--transfers", 6)["fit_residual_pct"] > 1


def test_alike_steps_fail(tmp_path):
    # the same input against the same reference in every transfer leaves the offset unknown
    path = transfer_case(tmp_path / "weight.txt", [0.25] * 6, inputs=(0.2,), references=(0.8, 0.8))
    fails(path, "too alike to separate")


@pytest.mark.parametrize("step_mv, passes", [(10.1, True), (9.9, False)], ids=["just_enough", "too_small"])
def test_step_on_cs(tmp_path, step_mv, passes):
    # transfer 4 samples an input 9.9 mV or 10.1 mV from its reference
    inputs = list(INPUTS[:6])
    inputs[4] = REFERENCES[0] + step_mv * 1e-3
    path = transfer_case(tmp_path / "weight.txt", [0.25] * 6, inputs=inputs)
    if passes:
        assert run_weight(path)["cs_cf"] == pytest.approx(0.25, abs=1e-6)
    else:
        fails(path, "no step to measure in transfer 4 ")


def test_no_step_fails(tmp_path):
    inputs = list(INPUTS[:6])
    inputs[5] = REFERENCES[1]
    fails(transfer_case(tmp_path / "weight.txt", [0.25] * 6, inputs=inputs), "Cs sees a change of 0.000 mV")


def test_dead_output_fails(tmp_path):
    fails(transfer_case(tmp_path / "weight.txt", [0.0] * 6), "Cf takes no charge")


@pytest.mark.parametrize("count, passes", [(3, True), (4, False)])
def test_too_few_transfers(tmp_path, count, passes):
    path = transfer_case(tmp_path / "weight.txt", [0.25] * 3)
    if passes:
        assert run_weight(path, "--transfers", count)["cs_cf"] == pytest.approx(0.25, abs=1e-6)
    else:
        fails(path, "3 whole high intervals, fewer than the 4 transfers")


def test_cut_phase_is_not_a_transfer(tmp_path):
    # the file ends while the fifth p2 is high, so four whole transfers remain
    path = transfer_case(tmp_path / "weight.txt", [0.25] * 5)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")
    assert run_weight(path)["cs_cf"] == pytest.approx(0.25, abs=1e-6)
    fails(path, "4 whole high intervals, fewer than the 5 transfers", "--transfers", 5)


def test_ratio_from_the_kit_mim_model(tmp_path):
    # Cs is 1 unit and Cf 4 units of cap_mim_m3_1 at 0.5 pF
    side = sky130.mim_side(0.5)
    unit = sky130.mim_fF(side)
    print(f"unit of {side:.4f} um holds {unit:.3f} fF", flush=True)
    assert unit == pytest.approx(500, rel=1e-9)
    assert unit / (4 * unit) == 0.25

    # a swapped pair reads 4 / 0.25 - 1 = 15, and 2 units of Cs read 0.5 / 0.25 - 1 = 1
    assert abs((4 * unit) / unit / 0.25 - 1) * 100 == 1500
    assert abs((2 * unit) / (4 * unit) / 0.25 - 1) * 100 == 100
    for cs, cf, error in ((unit, 4 * unit, 0.0), (4 * unit, unit, 1500.0), (2 * unit, 4 * unit, 100.0)):
        values = run_weight(transfer_case(tmp_path / f"weight_{cs / unit:g}_{cf / unit:g}.txt", [cs / cf] * 4))
        assert values["g1_error_pct"] == pytest.approx(error, abs=1e-4)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    fails(tmp_path / "elsewhere" / "weight.txt", "no such file", code=2)


@pytest.mark.parametrize("column", ["vin", "dp", "vid"])
def test_missing_column_fails(tmp_path, column):
    path = transfer_case(tmp_path / "weight.txt", [0.25] * 4)
    path.write_text(path.read_text().replace(f" {column} ", " other ", 1))
    fails(path, f"no column {column}", code=2)


def test_garbled_line_fails(tmp_path):
    path = transfer_case(tmp_path / "weight.txt", [0.25] * 4)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    fails(path, f"{path}:41:", code=2)

# The OTA's gain by the transient and the AC bench

import time

import pytest

from conftest import SignoffOutputError, signoff_figures, signoff_sim

CORNER = "ss"
AGREEMENT_DB = 1.0

# the figure of each bench at vod = 0 and at vod = -1 V, and the vod at which it was read
READINGS = {
    "mid": (("gain", "dc_gain_mid_db"), ("gain_ac", "ac_gain_mid_db"), ("gain_ac", "ac_vod_mid")),
    "low": (("gain", "gain_low_db"), ("gain_ac", "ac_gain_low_db"), ("gain_ac", "ac_vod_low")),
}


# a comparison fails on what signoff printed in the same way as on a line that does not read
CompareError = SignoffOutputError


def differences(text, corner=CORNER):
    """{reading: (transient gain, AC gain, vod)}, failing on any figure missing."""
    found = signoff_figures(text, corner)
    readings = {}
    for reading, places in READINGS.items():
        numbers = []
        for bench, figure in places:
            if figure not in found.get(bench, {}):
                raise CompareError(f"bench {bench} printed no {figure} at {corner}")
            numbers.append(found[bench][figure])
        readings[reading] = tuple(numbers)
    return readings


def disagreements(readings, limit=AGREEMENT_DB):
    return [f"{reading}: gain bench {gain:.3f} dB, AC bench {ac:.3f} dB at vod {vod:g} V, "
            f"{abs(gain - ac):.3f} dB apart" for reading, (gain, ac, vod) in readings.items()
            if not abs(gain - ac) <= limit]


# the comparison on signoff's own lines

def lines(mid=(67.0, 66.5), low=(37.0, 36.5), drop=""):
    benches = {
        "gain": {"dc_gain_db": 36.3, "dc_gain_mid_db": mid[0], "gain_at_vod": -0.995, "gain_low_db": low[0],
                 "gain_low_at_vod": -0.995},
        "gain_ac": {"ac_gain_mid_db": mid[1], "ac_vod_mid": 0, "ac_gain_low_db": low[1], "ac_vod_low": -1},
    }
    rows = [f"{bench} ss: " + ", ".join(f"{name}={value:g}" for name, value in figures.items() if name != drop)
            for bench, figures in benches.items()]
    return "\n".join(rows + ["Not a sign-off. Schematic of integ1"]) + "\n"


def test_agreeing_benches():
    readings = differences(lines())
    assert readings == {"mid": (67.0, 66.5, 0.0), "low": (37.0, 36.5, -1.0)}
    assert disagreements(readings) == []


@pytest.mark.parametrize("reading", ["mid", "low"])
@pytest.mark.parametrize("step, apart", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)],
                         ids=["gain_above", "gain_below", "just_inside_above", "just_inside_below"])
def test_agreement_at_its_limit(reading, step, apart):
    values = {"mid": (66.0, 66.0), "low": (37.0, 37.0)}
    values[reading] = (values[reading][1] + step, values[reading][1])
    found = disagreements(differences(lines(**values)))
    assert bool(found) == apart
    if apart:
        assert found[0].startswith(f"{reading}: ")


@pytest.mark.parametrize("drop", ["dc_gain_mid_db", "gain_low_db", "ac_gain_mid_db", "ac_gain_low_db", "ac_vod_low"])
def test_missing_figure_fails(drop):
    with pytest.raises(CompareError, match=f"printed no {drop}"):
        differences(lines(drop=drop))


def test_missing_bench_fails():
    text = "\n".join(row for row in lines().splitlines() if not row.startswith("gain_ac "))
    with pytest.raises(CompareError, match="bench gain_ac printed no ac_gain_mid_db"):
        differences(text)


def test_failed_bench_fails():
    text = lines().replace("gain_ac ss: ac_gain_mid_db=66.5, ac_vod_mid=0, ac_gain_low_db=36.5, ac_vod_low=-1",
                           "gain_ac ss: the command of bench gain_ac exited with 2: gain_ac: cannot run")
    with pytest.raises(CompareError, match="cannot read"):
        differences(text)


def test_garbled_value_fails():
    with pytest.raises(CompareError, match="is not a number"):
        differences(lines().replace("ac_gain_low_db=36.5", "ac_gain_low_db=nan?"))


# both benches on the schematic

@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="miss:integ1_gain_two_methods")
def test_gain_and_ac_benches_agree(schematic, tmp_path):
    start = time.monotonic()
    result = signoff_sim("signoff/integ1.toml", "gain", "gain_ac", "--corner", CORNER, out=tmp_path / "sim",
                         timeout=1800)
    print(f"signoff sim took {time.monotonic() - start:.0f} s", flush=True)
    print(result.stdout + result.stderr, flush=True)

    # Only the agreement may fail as the known miss, so anything else fails outright.
    # signoff sim exits with 1 where a row is missed, and a bench that failed leaves a line that does not read.
    if result.returncode not in (0, 1):
        pytest.fail(f"signoff sim exited with {result.returncode}")
    try:
        readings = differences(result.stdout)
    except CompareError as error:
        pytest.fail(str(error))
    for reading, (gain, ac, vod) in readings.items():
        print(f"{reading}: gain bench {gain:.3f} dB, AC bench {ac:.3f} dB at vod {vod:g} V", flush=True)
    assert disagreements(readings) == []

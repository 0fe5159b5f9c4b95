import numpy as np
import pytest

from conftest import CASES, ngspice_digits

NAMES = ["i-sweep", "i(vout)"]
LIMITS = ["--fit-min", 1e-4, "--fit-max", 8e-4, "--ok-min", 9.5, "--ok-max", 10.5]


def transfer(slope_positive, slope_negative, offset):
    current_in = np.linspace(-1e-3, 1e-3, 81)
    current_out = offset + np.where(current_in > 0, slope_positive, slope_negative) * current_in

    # clipping above the fit range and a dead band below it must stay out of the fit
    current_out = np.clip(current_out, -9e-3, 9e-3)
    current_out[np.abs(current_in) < 0.6e-4] = 0
    return current_in, current_out


def gain(measure, tmp_path, write_wrdata, current_in, current_out):
    path = write_wrdata(tmp_path / "gain.txt", NAMES, ngspice_digits(current_in), ngspice_digits(current_out))
    run = measure("gain", "--input", "i-sweep", "--output", "i(vout)", *LIMITS, path)
    assert run.returncode == 0, run.stderr
    return run.figures


def test_slope_and_offset(tmp_path, measure, write_wrdata):
    figures = gain(measure, tmp_path, write_wrdata, *transfer(10.2, 10.2, 2e-6))
    assert figures == pytest.approx(
        {"gain": 10.2, "gain_ok": 1, "gain_positive": 10.2, "gain_negative": 10.2, "offset_ua": 2.0},
        abs=1e-3,
    )


def test_negative_slope_keeps_its_sign(tmp_path, measure, write_wrdata):
    figures = gain(measure, tmp_path, write_wrdata, *transfer(-10.2, -10.2, 2e-6))
    assert figures["gain"] == pytest.approx(-10.2, abs=1e-3)
    assert figures["gain_ok"] == 0
    assert figures["gain_positive"] == pytest.approx(-10.2, abs=1e-3)
    assert figures["gain_negative"] == pytest.approx(-10.2, abs=1e-3)


def test_unequal_sides(tmp_path, measure, write_wrdata):
    current_in, current_out = transfer(10.6, 9.8, 1.5e-6)
    figures = gain(measure, tmp_path, write_wrdata, current_in, current_out)

    # symmetric points: the joint slope is the mean, and the intercept moves by half
    # the slope difference times the mean magnitude
    used = np.abs(current_in)[(np.abs(current_in) >= 1e-4) & (np.abs(current_in) <= 8e-4)]
    offset_ua = 1.5 + (10.6 - 9.8) * used.mean() / 2 * 1e6
    assert figures["gain_positive"] == pytest.approx(10.6, abs=1e-3)
    assert figures["gain_negative"] == pytest.approx(9.8, abs=1e-3)
    assert figures["gain"] == pytest.approx(10.2, abs=1e-3)
    assert figures["offset_ua"] == pytest.approx(offset_ua, abs=1e-2)
    assert figures["gain_ok"] == 1


def test_gain_outside_limits(tmp_path, measure, write_wrdata):
    assert gain(measure, tmp_path, write_wrdata, *transfer(10.6, 10.6, 0))["gain_ok"] == 0
    assert gain(measure, tmp_path, write_wrdata, *transfer(9.4, 9.4, 0))["gain_ok"] == 0


@pytest.mark.parametrize("column, sign", [("i(vpos)", 1), ("i(vneg)", -1)])
def test_ngspice_record(measure, column, sign):
    run = measure("gain", "--input", "i-sweep", "--output", column, *LIMITS, "gain_sweep.txt", signoff_dir=CASES)
    assert run.returncode == 0, run.stderr
    assert run.figures == pytest.approx(
        {
            "gain": sign * 10.2,
            "gain_ok": int(sign > 0),
            "gain_positive": sign * 10.2,
            "gain_negative": sign * 10.2,
            "offset_ua": sign * 3.0,
        },
        abs=1e-3,
    )


def test_too_few_points_on_one_side(tmp_path, measure, write_wrdata):
    current_in = np.array([-8e-4, -6e-4, -4e-4, -2e-4, 2e-4, 4e-4, 9e-4])
    path = write_wrdata(tmp_path / "gain.txt", NAMES, current_in, 10 * current_in)
    run = measure("gain", "--input", "i-sweep", "--output", "i(vout)", *LIMITS, path)
    run.assert_failed("positive", "at least 3")

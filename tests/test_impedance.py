import numpy as np
import pytest

from conftest import CASES, ngspice_digits

G = 1 / 800e3
V0 = 0.9
NAMES = ["v-sweep", "i(vforce)"]


def sweep(seed=2, count=40):
    rng = np.random.default_rng(seed)
    inside = np.sort(rng.uniform(0.02, 1.78, size=count - 2))
    return np.array(ngspice_digits(np.concatenate(([0.0], inside, [1.8]))))


def current(voltage, conductance, curvature):
    return conductance * (voltage - V0) + curvature * (voltage - V0) ** 2


def expected_kohm(voltage, conductance, curvature):
    return 1e-3 / abs(conductance + 2 * curvature * (voltage - V0))


def impedance(measure, path, *options):
    run = measure("impedance", "--sweep", "v-sweep", "--current", "i(vforce)", *options, path)
    assert run.returncode == 0, run.stderr
    return run


@pytest.mark.parametrize("curvature, lowest_v", [(0.1 * G, 1.8), (-0.1 * G, 0.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_minimum_at_either_end(tmp_path, measure, write_wrdata, curvature, lowest_v, sign):
    voltage = sweep()
    path = write_wrdata(
        tmp_path / "rout.txt", NAMES, voltage, ngspice_digits(sign * current(voltage, G, curvature))
    )
    figures = impedance(measure, path).figures

    low_end = expected_kohm(0.0, G, curvature)
    high_end = expected_kohm(1.8, G, curvature)
    assert figures["rout_low_end_kohm"] == pytest.approx(low_end, rel=1e-3)
    assert figures["rout_high_end_kohm"] == pytest.approx(high_end, rel=1e-3)
    assert figures["rout_min_kohm"] == pytest.approx(min(low_end, high_end), rel=1e-3)
    assert figures["rout_min_at_v"] == pytest.approx(lowest_v, abs=1e-9)


def test_profile_covers_every_point(tmp_path, measure, write_wrdata):
    voltage = sweep()
    path = write_wrdata(tmp_path / "rout.txt", NAMES, voltage, ngspice_digits(current(voltage, G, 0.1 * G)))
    run = impedance(measure, path)

    rows = [line.split() for line in run.comments[1:]]
    assert len(rows) == len(voltage)
    profile = np.array(rows, dtype=float)
    assert profile[:, 0] == pytest.approx(voltage, abs=1e-6)
    assert profile[:, 1] == pytest.approx(expected_kohm(voltage, G, 0.1 * G), rel=1e-3)


def test_downward_sweep_keeps_the_ends(tmp_path, measure, write_wrdata):
    voltage = sweep()[::-1]
    path = write_wrdata(tmp_path / "rout.txt", NAMES, voltage, ngspice_digits(current(voltage, G, 0.1 * G)))
    figures = impedance(measure, path).figures
    assert figures["rout_low_end_kohm"] == pytest.approx(expected_kohm(0.0, G, 0.1 * G), rel=1e-3)
    assert figures["rout_high_end_kohm"] == pytest.approx(expected_kohm(1.8, G, 0.1 * G), rel=1e-3)
    assert figures["rout_min_at_v"] == pytest.approx(1.8, abs=1e-9)


def test_flat_stretch_is_infinite_not_an_error(tmp_path, measure, write_wrdata):
    voltage = np.linspace(0, 1.8, 37)
    flat = G * (np.minimum(voltage - 0.8, 0) + np.maximum(voltage - 1.0, 0))
    path = write_wrdata(tmp_path / "rout.txt", NAMES, voltage, flat)
    run = impedance(measure, path, "--figure", "rout_floor_kohm")

    assert any(line.split()[1] == "inf" for line in run.comments[1:])
    figures = run.figures
    assert figures["rout_floor_kohm"] == pytest.approx(800, rel=1e-3)
    assert "rout_min_kohm" not in figures


def test_flat_end_fails(tmp_path, measure, write_wrdata):
    voltage = np.linspace(0, 1.8, 37)
    path = write_wrdata(tmp_path / "rout.txt", NAMES, voltage, G * np.maximum(voltage - 0.5, 0))
    measure("impedance", "--sweep", "v-sweep", "--current", "i(vforce)", path).assert_failed("infinite")


@pytest.mark.parametrize(
    "column, low_end, high_end, lowest_v",
    [("i(vminhigh)", 975.610, 677.966, 1.8), ("i(vminlow)", 677.966, 975.610, 0.0)],
)
def test_ngspice_record(measure, column, low_end, high_end, lowest_v):
    run = measure("impedance", "--sweep", "v-sweep", "--current", column, "rout_sweep.txt", signoff_dir=CASES)
    assert run.returncode == 0, run.stderr
    figures = run.figures
    assert figures["rout_low_end_kohm"] == pytest.approx(low_end, rel=1e-4)
    assert figures["rout_high_end_kohm"] == pytest.approx(high_end, rel=1e-4)
    assert figures["rout_min_kohm"] == pytest.approx(677.966, rel=1e-4)
    assert figures["rout_min_at_v"] == pytest.approx(lowest_v, abs=1e-9)


@pytest.mark.parametrize("curvature, lowest_index", [(0.1 * G, -1), (-0.1 * G, 0)])
def test_columns_at_the_least_point(tmp_path, measure, write_wrdata, curvature, lowest_index):
    voltage = sweep()
    headroom = 0.5 - 0.2 * voltage
    path = write_wrdata(
        tmp_path / "rout.txt",
        NAMES + ["headroom"],
        voltage,
        ngspice_digits(current(voltage, G, curvature)),
        ngspice_digits(headroom),
    )
    figures = impedance(measure, path, "--at-least", "headroom").figures
    assert figures["headroom_at_min"] == pytest.approx(headroom[lowest_index], abs=1e-6)
    assert figures["headroom_at_low_end"] == pytest.approx(0.5, abs=1e-6)
    assert figures["headroom_at_high_end"] == pytest.approx(0.5 - 0.2 * 1.8, abs=1e-6)


def test_columns_at_the_ends_of_a_downward_sweep(tmp_path, measure, write_wrdata):
    voltage = sweep()[::-1]
    headroom = 0.5 - 0.2 * voltage
    path = write_wrdata(
        tmp_path / "rout.txt",
        NAMES + ["headroom"],
        voltage,
        ngspice_digits(current(voltage, G, 0.1 * G)),
        ngspice_digits(headroom),
    )
    figures = impedance(measure, path, "--at-least", "headroom").figures
    assert figures["headroom_at_low_end"] == pytest.approx(0.5, abs=1e-6)
    assert figures["headroom_at_high_end"] == pytest.approx(0.5 - 0.2 * 1.8, abs=1e-6)


def test_missing_column_at_the_least_point_fails(tmp_path, measure, write_wrdata):
    voltage = sweep()
    path = write_wrdata(tmp_path / "rout.txt", NAMES, voltage, ngspice_digits(current(voltage, G, 0.1 * G)))
    measure(
        "impedance", "--sweep", "v-sweep", "--current", "i(vforce)", "--at-least", "headroom", path
    ).assert_failed("no column")

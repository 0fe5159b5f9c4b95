import math

import numpy as np
import pytest

from conftest import CASES, ngspice_digits

F0 = 10e3
FUNDAMENTAL = 8e-3


def dbc(level):
    return FUNDAMENTAL * 10 ** (level / 20)


def sine_record(path, write_wrdata, harmonics, periods=25.37, frequency=F0, offset=0.4e-3, seed=1):
    rng = np.random.default_rng(seed)

    # nonuniform steps between 0.2 us and 1 us, as a transient run takes them
    steps = rng.uniform(0.2e-6, 1.0e-6, size=int(periods / frequency / 0.2e-6) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.array(ngspice_digits(time[time <= periods / frequency]))

    omega = 2 * np.pi * frequency
    current = offset + FUNDAMENTAL * np.sin(omega * time + 0.3)
    for order, (amplitude, phase) in harmonics.items():
        current += amplitude * np.sin(order * omega * time + phase)
    return write_wrdata(path, ["time", "i(vload)"], time, ngspice_digits(current))


def expected_thd_db(*amplitudes):
    return 20 * math.log10(math.sqrt(sum(a * a for a in amplitudes)) / FUNDAMENTAL)


def thd(measure, path, *options, figure="thd_8ma_db"):
    run = measure("thd", "--column", "i(vload)", "--periods", 20, *options, f"{path}={figure}")
    assert run.returncode == 0, run.stderr
    return run


def test_h2_h3_with_offset(tmp_path, measure, write_wrdata):
    h2, h3 = dbc(-46), dbc(-52)
    path = sine_record(tmp_path / "thd_8ma.txt", write_wrdata, {2: (h2, 1.1), 3: (h3, -0.7)})
    run = thd(measure, path)

    figures = run.figures
    assert set(figures) == {"thd_8ma_db", "thd_8ma_fundamental_ma"}
    assert figures["thd_8ma_db"] == pytest.approx(expected_thd_db(h2, h3), abs=0.05)
    assert figures["thd_8ma_fundamental_ma"] == pytest.approx(8.0, abs=1e-3)

    levels = run.comments[0]
    assert levels.startswith("thd_8ma_db harmonics in dBc: h2 -46.00, h3 -52.00, h4 ")
    assert levels.count(",") == 8


def test_pure_sine_is_clean(tmp_path, measure, write_wrdata):
    path = sine_record(tmp_path / "pure.txt", write_wrdata, {})
    assert thd(measure, path).figures["thd_8ma_db"] < -100


def test_doubled_harmonics_read_6_db_higher(tmp_path, measure, write_wrdata):
    h2, h3 = dbc(-46), dbc(-52)
    single = sine_record(tmp_path / "single.txt", write_wrdata, {2: (h2, 1.1), 3: (h3, -0.7)})
    double = sine_record(tmp_path / "double.txt", write_wrdata, {2: (2 * h2, 1.1), 3: (2 * h3, -0.7)})
    rise = thd(measure, double).figures["thd_8ma_db"] - thd(measure, single).figures["thd_8ma_db"]
    assert rise == pytest.approx(20 * math.log10(2), abs=0.05)


def test_harmonic_count_is_honoured(tmp_path, measure, write_wrdata):
    h2, h11 = dbc(-60), dbc(-40)
    path = sine_record(tmp_path / "h11.txt", write_wrdata, {2: (h2, 0.2), 11: (h11, 0.5)})
    assert thd(measure, path).figures["thd_8ma_db"] == pytest.approx(-60, abs=0.05)
    with_h11 = thd(measure, path, "--harmonics", 11).figures["thd_8ma_db"]
    assert with_h11 == pytest.approx(expected_thd_db(h2, h11), abs=0.05)
    assert thd(measure, path, "--harmonics", 2).figures["thd_8ma_db"] == pytest.approx(-60, abs=0.05)


def test_other_frequency(tmp_path, measure, write_wrdata):
    h3 = dbc(-50)
    path = sine_record(tmp_path / "f.txt", write_wrdata, {3: (h3, 0.9)}, periods=12.5, frequency=5e3)
    run = measure("thd", "--column", "i(vload)", "--f0", 5e3, "--periods", 12, f"{path}=thd_5k_db")
    assert run.returncode == 0, run.stderr
    assert run.figures["thd_5k_db"] == pytest.approx(-50, abs=0.05)
    assert run.figures["thd_5k_fundamental_ma"] == pytest.approx(8.0, abs=1e-3)


def test_several_jobs(tmp_path, measure, write_wrdata):
    h2 = dbc(-46)
    sine_record(tmp_path / "thd_8ma.txt", write_wrdata, {2: (h2, 1.1)})
    sine_record(tmp_path / "thd_4ma.txt", write_wrdata, {2: (2 * h2, 1.1)})
    run = measure(
        "thd", "--column", "i(vload)", "--periods", 20,
        "thd_8ma.txt=thd_8ma_db", "thd_4ma.txt=thd_4ma_db",
        signoff_dir=tmp_path,
    )
    assert run.returncode == 0, run.stderr
    figures = run.figures
    assert figures["thd_8ma_db"] == pytest.approx(-46, abs=0.05)
    assert figures["thd_4ma_db"] == pytest.approx(-46 + 20 * math.log10(2), abs=0.05)
    assert len(figures) == 4


def test_relative_name_without_signoff_dir(tmp_path, measure, write_wrdata):
    sine_record(tmp_path / "local.txt", write_wrdata, {2: (dbc(-46), 1.1)})
    run = measure("thd", "--column", "i(vload)", "--periods", 20, "local.txt=thd_db", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["thd_db"] == pytest.approx(-46, abs=0.05)


def test_ngspice_record(measure):
    # cases.cir: 8 mA * (x + 0.01 x^2 + 0.01 x^3) gives h2 = 0.005 and h3 = 0.0025 of 8 mA
    fundamental = 8e-3 * (1 + 0.0075)
    expected = 20 * math.log10(math.hypot(8e-3 * 0.005, 8e-3 * 0.0025) / fundamental)
    run = measure("thd", "--column", "i(vload)", "--periods", 2, "sine_h2h3.txt=thd_case_db", signoff_dir=CASES)
    assert run.returncode == 0, run.stderr
    figures = run.figures
    assert figures["thd_case_db"] == pytest.approx(expected, abs=0.05)
    assert figures["thd_case_fundamental_ma"] == pytest.approx(8.06, abs=1e-3)

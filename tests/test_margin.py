import numpy as np
import pytest

NAMES = ["frequency", "gain_db", "phase_deg"]
FREQUENCY = np.logspace(3, 9, 121)


def two_pole(gain, first_pole, second_pole, frequency=FREQUENCY):
    loop = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return 20 * np.log10(abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def expected_margin(gain, first_pole, second_pole):
    # exact crossover of the two-pole loop, then 180 + phase there
    a, b = 1 / first_pole**2, 1 / second_pole**2
    square = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b)
    crossover = np.sqrt(square)
    return 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))


@pytest.fixture
def loop_file(tmp_path, write_wrdata):
    def write(name, gain_db, phase_deg, frequency=FREQUENCY):
        return write_wrdata(tmp_path / name, NAMES, frequency, gain_db, phase_deg)

    return write


def test_two_pole_margin(tmp_path, measure, loop_file):
    loop_file("loop_a_0.txt", *two_pole(1000, 3e3, 3e6))
    figures = measure("margin", "pm_a_deg=loop_*.txt", signoff_dir=tmp_path).figures
    assert figures["pm_a_deg"] == pytest.approx(expected_margin(1000, 3e3, 3e6), abs=0.3)
    assert 45 < figures["pm_a_deg"] < 60


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_point_in_either_order(tmp_path, measure, loop_file, order):
    good, poor = two_pole(100, 3e3, 30e6), two_pole(3000, 3e3, 30e6)
    first, last = (poor, good) if order == "worst_first" else (good, poor)
    loop_file("loop_a_0.txt", *first)
    loop_file("loop_a_1.txt", *last)
    figures = measure("margin", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path).figures
    assert figures["pm_a_deg"] == pytest.approx(expected_margin(3000, 3e3, 30e6), abs=0.3)


def test_inactive_loop_is_passed_over_but_listed(tmp_path, measure, loop_file):
    loop_file("loop_a_0.txt", *two_pole(1000, 3e3, 30e6))
    loop_file("loop_an_0.txt", *two_pole(0.01, 3e3, 30e6))
    run = measure("margin", "pm_a_deg=loop_a_*.txt,loop_an_*.txt", signoff_dir=tmp_path)
    assert run.figures["pm_a_deg"] == pytest.approx(expected_margin(1000, 3e3, 30e6), abs=0.3)
    assert any("loop_an_0.txt" in line and "no crossover" in line for line in run.comments)


def test_assist_loop_sets_the_figure_when_worse(tmp_path, measure, loop_file):
    loop_file("loop_a_0.txt", *two_pole(100, 3e3, 30e6))
    loop_file("loop_an_0.txt", *two_pole(5000, 3e3, 30e6))
    figures = measure("margin", "pm_a_deg=loop_a_*.txt,loop_an_*.txt", signoff_dir=tmp_path).figures
    assert figures["pm_a_deg"] == pytest.approx(expected_margin(5000, 3e3, 30e6), abs=0.3)


def test_no_loop_reaches_0db(tmp_path, measure, loop_file):
    loop_file("loop_a_0.txt", *two_pole(0.5, 3e3, 30e6))
    measure("margin", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path).assert_failed("nothing to judge")


def test_crossover_beyond_the_record(tmp_path, measure, loop_file):
    loop_file("loop_a_0.txt", *two_pole(1e9, 3e3, 30e9))
    measure("margin", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path).assert_failed("beyond the record")


def test_positive_feedback(tmp_path, measure, loop_file):
    gain_db, phase_deg = two_pole(1000, 3e3, 30e6)
    loop_file("loop_a_0.txt", gain_db, phase_deg + 180)
    measure("margin", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path).assert_failed("positive")


def test_no_matching_file(tmp_path, measure):
    measure("margin", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path).assert_failed("no file matches")


def test_garbled_record(tmp_path, measure, loop_file):
    path = loop_file("loop_a_0.txt", *two_pole(1000, 3e3, 30e6))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    measure("margin", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path).assert_failed("not a finite number")


POINT_NAMES = ["frequency", "gain_db", "phase_deg", "out_ma", "out_forced_v"]


@pytest.fixture
def point_file(tmp_path, write_wrdata):
    def write(name, loop, out_ma, out_forced_v, frequency=FREQUENCY):
        gain_db, phase_deg = loop
        constant = np.ones_like(frequency)
        return write_wrdata(
            tmp_path / name, POINT_NAMES, frequency, gain_db, phase_deg, constant * out_ma, constant * out_forced_v
        )

    return write


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_point_is_named(tmp_path, measure, point_file, order):
    poor, good = (two_pole(3000, 3e3, 30e6), -5.0, 0.0), (two_pole(100, 3e3, 30e6), 3.0, 0.15)
    first, last = (poor, good) if order == "worst_first" else (good, poor)
    point_file("loop_a_0.txt", *first)
    point_file("loop_a_1.txt", *last)
    figures = measure(
        "margin", "--point-columns", "out_ma,out_forced_v", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path
    ).figures
    assert figures["pm_a_deg_worst_out_ma"] == -5.0
    assert figures["pm_a_deg_worst_out_forced_v"] == 0.0


def test_point_column_that_varies(tmp_path, measure, write_wrdata):
    gain_db, phase_deg = two_pole(1000, 3e3, 30e6)
    varying = np.linspace(0, 1, FREQUENCY.size)
    write_wrdata(tmp_path / "loop_a_0.txt", POINT_NAMES, FREQUENCY, gain_db, phase_deg, varying, varying * 0)
    measure(
        "margin", "--point-columns", "out_ma", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path
    ).assert_failed("not constant")


def test_point_column_missing(tmp_path, measure, loop_file):
    loop_file("loop_a_0.txt", *two_pole(1000, 3e3, 30e6))
    measure(
        "margin", "--point-columns", "out_ma", "pm_a_deg=loop_a_*.txt", signoff_dir=tmp_path
    ).assert_failed("no column 'out_ma'")

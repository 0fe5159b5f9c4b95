import numpy as np
import pytest

from conftest import CASES

THD = ["thd", "--column", "i(vload)", "--periods", 2]
IMPEDANCE = ["impedance", "--sweep", "v-sweep", "--current", "i(vminhigh)"]
GAIN = ["gain", "--input", "i-sweep", "--output", "i(vpos)",
        "--fit-min", 1e-4, "--fit-max", 8e-4, "--ok-min", 9.5, "--ok-max", 10.5]


@pytest.mark.parametrize(
    "arguments, phrases",
    [
        (THD + ["no_such_file.txt=thd_db"], ["no_such_file.txt", "not found"]),
        (THD + ["empty.txt=thd_db"], ["empty file"]),
        (THD + ["header_only.txt=thd_db"], ["header only"]),
        (THD + ["truncated_row.txt=thd_db"], ["truncated"]),
        (THD + ["garbled_number.txt=thd_db"], ["line 4", "1.00506O8e-03"]),
        (["thd", "--column", "i(vnone)", "--periods", 2, "sine_h2h3.txt=thd_db"], ["no column 'i(vnone)'"]),
        (["thd", "--column", "i(vload)", "--periods", 4, "sine_h2h3.txt=thd_db"], ["3.000 periods", "4 asked"]),
        (THD + ["sine_h2h3.txt=thd_db", "no_such_file.txt=thd_other_db"], ["not found"]),
        (THD + ["sine_h2h3.txt"], ["FILE=FIGURE"]),
        (THD + ["--harmonics", 1, "sine_h2h3.txt=thd_db"], ["harmonics"]),
        (IMPEDANCE + ["empty.txt"], ["empty file"]),
        (IMPEDANCE + ["gain_sweep.txt"], ["no column 'v-sweep'"]),
        (GAIN + ["rout_sweep.txt"], ["no column 'i-sweep'"]),
        (GAIN[:-4] + ["--ok-min", 10.5, "--ok-max", 9.5, "gain_sweep.txt"], ["ok range"]),
        (GAIN + ["--bogus", "gain_sweep.txt"], ["--bogus"]),
        (["noise", "gain_sweep.txt"], ["noise"]),
        (THD + ["sine_h2h3.txt=thd_db", "sine_h2h3.txt=thd_db"], ["twice"]),
        (IMPEDANCE + ["--figure", "rout_low_end_kohm", "rout_sweep.txt"], ["twice"]),
        (["thd", "--column", "i(vload)", "--periods", 2, "--f0", "nan", "sine_h2h3.txt=thd_db"], ["f0"]),
    ],
)
def test_case_files(measure, arguments, phrases):
    measure(*arguments, signoff_dir=CASES).assert_failed(*phrases)


def test_missing_run_folder_file(tmp_path, measure):
    # a relative name must be looked up in the run folder, not in the checkout
    measure(*IMPEDANCE, "cases/rout_sweep.txt", signoff_dir=tmp_path).assert_failed("not found")


@pytest.mark.parametrize(
    "text, phrases",
    [
        (" time i(vload) \n 0.0 1.0 \n 1.0e-6 \n", ["line 3 has 1 values, header has 2"]),
        (" time i(vload) \n 0.0 1.0 \n 1.0e-6 nan \n", ["'nan' is not a finite number"]),
        (" time i(vload) \n 0.0 1.0 \n 1.0e-6 1e999 \n", ["infinity"]),
        (" time i(vload) \n 0.0 1.0 \n 1.0e-6 1_000 \n", ["'1_000' is not a finite number"]),
        (" 0.0 1.0 \n 1.0e-6 2.0 \n", ["no header line"]),
        ("\n\n  \n", ["empty file"]),
        (b"\x00\xff\x10".decode("latin-1"), ["not a text file"]),
    ],
)
def test_damaged_records(tmp_path, measure, text, phrases):
    (tmp_path / "record.txt").write_text(text, encoding="latin-1")
    measure(*THD, "record.txt=thd_db", signoff_dir=tmp_path).assert_failed(*phrases)


def test_too_few_points_per_period(tmp_path, measure, write_wrdata):
    time = np.linspace(0, 2e-4, 30)
    path = write_wrdata(tmp_path / "coarse.txt", ["time", "i(vload)"], time, np.sin(2 * np.pi * 1e4 * time))
    measure(*THD, f"{path}=thd_db").assert_failed("points in the last 2 periods")


def test_time_going_back(tmp_path, measure, write_wrdata):
    time = np.linspace(0, 3e-4, 400)
    time[200] = time[198]
    path = write_wrdata(tmp_path / "back.txt", ["time", "i(vload)"], time, np.sin(2 * np.pi * 1e4 * time))
    measure(*THD, f"{path}=thd_db").assert_failed("not increasing")


def test_impedance_needs_five_points(tmp_path, measure, write_wrdata):
    voltage = np.array([0.0, 0.45, 0.9, 1.35])
    path = write_wrdata(tmp_path / "short.txt", ["v-sweep", "i(vforce)"], voltage, voltage / 800e3)
    measure("impedance", "--sweep", "v-sweep", "--current", "i(vforce)", path).assert_failed("at least 5")


def test_nested_sweep_is_refused(tmp_path, measure, write_wrdata):
    voltage = np.tile(np.linspace(0, 1.8, 10), 2)
    path = write_wrdata(tmp_path / "nested.txt", ["v-sweep", "i(vforce)"], voltage, voltage / 800e3)
    measure("impedance", "--sweep", "v-sweep", "--current", "i(vforce)", path).assert_failed("monotonic")


def test_flat_output_gives_no_figure(tmp_path, measure, write_wrdata):
    voltage = np.linspace(0, 1.8, 10)
    path = write_wrdata(tmp_path / "flat.txt", ["v-sweep", "i(vforce)"], voltage, np.zeros(10))
    measure("impedance", "--sweep", "v-sweep", "--current", "i(vforce)", path).assert_failed("infinite")


def test_dead_thd_record(tmp_path, measure, write_wrdata):
    time = np.linspace(0, 3e-4, 400)
    path = write_wrdata(tmp_path / "dead.txt", ["time", "i(vload)"], time, np.full(400, 1e-3))
    measure(*THD, f"{path}=thd_db").assert_failed()

import numpy as np
import pytest

from ragexc_measure import logic as logic_module

VDD = 1.8
PERIOD = 100e-9
STOP = 88e-6
PAD = 0.4e-3
CHAIN = [(1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 1, 1)]
NAMES = ["clk", "rst_n", "test_i", "test_o", "en_in", "park_in", "en_test", "en_sense", "sel_s",
         "sel_r", "phase", "vdd", "vmid", "in", "atest", "s", "r", "i(vload)", "i(vtg_in)", "i(vtest)"]

# the logic bench's pin schedule, in microseconds
RESETS = [(0, 1.02), (70.02, 70.52)]
TEST_O = [(4.02, 15.02), (21.02, 34.52), (40.02, 48.02), (56.02, 73.02), (78.02, 83.02)]
TEST_I = [(5.02, 18.02), (20.02, 29.02), (42.02, 45.02), (55.02, 62.92), (64.02, 73.02),
          (77.02, 81.42)]


def high(intervals, moment):
    return any(start * 1e-6 <= moment < stop * 1e-6 for start, stop in intervals)


def sequencer(phase_clocks=32, skip_parked=False, late_release=False):
    """Outputs after each rising clock edge, from a cycle model of ragexc_ctrl."""
    edges = 50e-9 + PERIOD * np.arange(int(STOP / PERIOD))
    rows = []
    meta_i = sync_i = meta_o = sync_o = False
    path, settling, state, count = 0, False, "off", 0
    sel_s = sel_r = phase = sense = False
    for edge in edges:
        if high(RESETS, edge):
            meta_i = sync_i = meta_o = sync_o = False
            path, settling, state, count = 0, False, "off", 0
            sel_s = sel_r = phase = sense = False
            rows.append((edge, CHAIN[0] + (0, 0, 0, 0)))
            continue
        en_test = CHAIN[path][2]
        step = min(path + 1, 3) if sync_i else max(path - 1, 0)
        if skip_parked and sync_i and path == 1:
            step = 3
        if state == "off":
            following = "S" if sync_o and sense else "off"
        elif state in ("S", "R"):
            following = "idle " + state if count == phase_clocks - 1 else state
        elif state == "idle S":
            fed = en_test and (sync_i or late_release)
            following = "off" if not sync_o else "R" if fed else "S"
        else:
            following = "S" if sync_o else "off"
        sense = sync_o or sel_s or sel_r
        count = count + 1 if state in ("S", "R") else 0
        state = following
        sel_s, sel_r = state == "S", state == "R"
        phase = state in ("R", "idle R")
        if not settling:
            settling, path = step != path, step
        else:
            settling = False
        sync_i, meta_i = meta_i, high(TEST_I, edge)
        sync_o, meta_o = meta_o, high(TEST_O, edge)
        rows.append((edge, CHAIN[path] + (int(sense), int(sel_s), int(sel_r), int(phase))))
    return rows


def record(path, phase_clocks=32, skip_parked=False, late_release=False, gain_scale=1.0, stop=STOP):
    rows = sequencer(phase_clocks, skip_parked, late_release)
    edges = np.array([edge for edge, _ in rows])
    ramp = np.arange(-3e-9, 4e-9, 0.25e-9)
    pins = np.array([start * 1e-6 for pin in (RESETS, TEST_O, TEST_I) for pair in pin for start in pair])
    time = np.unique(np.concatenate((
        np.arange(0, stop, 5e-9), (edges[:, None] + ramp).ravel(),
        (pins[:, None] + ramp).ravel(), [stop])))
    time = np.unique(np.round(time[(time >= 0) & (time <= stop)], 12))

    # outputs move 1 ns after each edge, over 1 ns; a reset moves them at once
    changes = [(edge + 1e-9, values) for edge, values in rows]
    changes += [(start * 1e-6 + 1e-9, CHAIN[0] + (0, 0, 0, 0)) for start, _ in RESETS]
    changes.sort(key=lambda change: change[0])
    levels = np.array([values for _, values in changes], float) * VDD
    times = np.array([moment for moment, _ in changes])
    outputs = np.zeros((time.size, 7))
    for column in range(7):
        step_times = np.repeat(times, 2) + np.tile([0, 1e-9], times.size)
        step_levels = np.repeat(levels[:, column], 2)
        step_levels = np.concatenate(([0], step_levels[:-1]))
        outputs[:, column] = np.interp(time, step_times, step_levels)

    def pin(intervals):
        return np.array([VDD if high(intervals, moment) else 0.0 for moment in time])

    clock = np.where(((time - 50e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    rst_n = VDD - pin(RESETS)
    en_in, park_in, en_test, en_sense, sel_s, sel_r, phase = outputs.T / VDD
    s = 0.9 + 0.2 * gain_scale * np.maximum(en_in, en_test)
    r = 0.9 + 0.2 * en_test
    atest = 0.9 + (s - 0.9) * sel_s + (r - 0.9) * sel_r
    columns = [clock, rst_n, pin(TEST_I), pin(TEST_O), *outputs.T,
               np.full(time.size, VDD), np.full(time.size, 0.9), np.full(time.size, 0.95),
               atest, s, r, np.full(time.size, 10 * PAD), PAD * en_in, PAD * en_test]
    header = " time           " + "".join(f"{name:<15}" for name in NAMES)
    np.savetxt(path, np.column_stack([time] + columns), fmt="% .7e", header=header, comments="")
    return path


def logic(measure, path, *extra):
    return measure("logic", "--pad-current", PAD, "--normal-from", 3e-6, "--normal-to", 4e-6,
                   "--stop", STOP, *extra, path)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return record(tmp_path_factory.mktemp("logic") / "clean.txt")


def test_clean_sequence(clean, measure):
    run = logic(measure, clean)
    assert run.returncode == 0, run.stderr
    assert run.comments == []
    figures = run.figures
    assert figures["failures"] == 0
    assert figures["checks"] > 40
    assert figures["normal_gain"] == pytest.approx(10, abs=1e-4)
    assert figures["test_gain_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["gain_readings"] == 4


def test_gain_error_keeps_its_sign(tmp_path, measure):
    for scale, error in [(1.05, 5.0), (0.98, -2.0)]:
        run = logic(measure, record(tmp_path / "gain.txt", gain_scale=scale))
        assert run.returncode == 0, run.stderr
        assert run.figures["test_gain_error_pct"] == pytest.approx(error, abs=1e-3)
        assert run.figures["test_gain"] == pytest.approx(10 * scale, abs=1e-4)
        assert run.figures["failures"] == (4 if abs(error) > 3 else 0)


def test_input_overlap(tmp_path, measure):
    run = logic(measure, record(tmp_path / "overlap.txt", skip_parked=True))
    assert run.returncode == 0, run.stderr
    assert run.figures["failures"] >= 2
    failed = " ".join(run.comments)
    assert "input one switch a step" in failed
    assert "EN_IN and EN_TEST gates apart" in failed


def test_short_phase(tmp_path, measure):
    run = logic(measure, record(tmp_path / "short.txt", phase_clocks=31))
    assert run.returncode == 0, run.stderr
    assert any(line.startswith("FAIL phase length") for line in run.comments)


def test_r_phase_without_test_current(tmp_path, measure):
    # R chosen on EN_TEST alone starts as the test current turns off at 81.42 us
    run = logic(measure, record(tmp_path / "late.txt", late_release=True))
    assert run.returncode == 0, run.stderr
    failed = " ".join(run.comments)
    assert "R phase starts with the test current" in failed
    assert "S and R in turn" in failed


def test_release_coverage(clean, tmp_path, measure):
    # the record cut at 40 us has no release of TEST_I in an R phase or an idle clock
    lines = clean.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 40e-6]
    short = tmp_path / "short.txt"
    short.write_text("\n".join([lines[0]] + kept) + "\n")
    run = logic(measure, short)
    run_ok = logic(measure, short, "--stop", 40e-6)
    assert run.returncode == 2
    assert run_ok.returncode == 0, run_ok.stderr
    failed = " ".join(run_ok.comments)
    assert "TEST_I released in R" in failed
    assert "TEST_I released in idle" in failed
    assert "TEST_O released in S" in failed


def test_missing_column_fails(clean, tmp_path, measure):
    lines = clean.read_text().splitlines()
    damaged = tmp_path / "damaged.txt"
    damaged.write_text("\n".join([lines[0].replace("sel_r", "sel_x")] + lines[1:]) + "\n")
    logic(measure, damaged).assert_failed("no column 'sel_r'")


def test_missing_file_fails(tmp_path, measure):
    logic(measure, tmp_path / "absent.txt").assert_failed("file not found")


def test_tap_low_pass_follows_a_step():
    time = np.linspace(0, 100e-9, 1001)
    seen = logic_module.through_tap(time, np.ones_like(time), 0.0)
    assert seen[0] == 0.0
    assert np.interp(20e-9, time, seen) == pytest.approx(1 - np.exp(-1), rel=1e-3)
    assert seen[-1] == pytest.approx(1 - np.exp(-5), rel=1e-3)

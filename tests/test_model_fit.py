import re
import subprocess
from dataclasses import fields, replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from ragexc_measure import MeasureError, model_fit

KNOWN = model_fit.Model(
    iq=11e-6,
    gain_p=10.3,
    gain_n=9.7,
    loss_p=4e-9,
    loss_n=2e-9,
    knee_p=2.4e-3,
    knee_n=1.8e-3,
    order_p=4.0,
    order_n=6.0,
    offset=-0.7e-6,
    gds=2e-6,
    pole=2e6,
    v_rest=1.5e-3,
    r_in=200.0,
    v_slope=0.05,
)


def ramp(model, lag=True):
    # the transfer deck's ramp: 1.7 mA over 1 ms, one point a microsecond
    time = 272e-6 + np.arange(995) * 1e-6
    current_in = -0.85e-3 + (time - 270e-6) * 1.7
    v_out = 50 * model.output(current_in) / (1 + 50 * model.gds)
    current_out = model.output(current_in, v_out)
    if lag:
        current_out = current_out - np.gradient(current_out, time) / (2 * np.pi * model.pole)
    i4, i2 = model.split(current_in)
    spread = np.arcsinh(current_in / (2 * model.iq))
    return {
        "time": time,
        "current_in": current_in,
        "current_out": current_out,
        "v_out": v_out,
        "v_xin": model.v_rest + model.r_in * current_in + model.v_slope * spread,
        "copy_n": model.gain_n * i2,
        "copy_p": model.gain_p * i4,
    }


def rout_sweep(model):
    v_out = np.linspace(-0.3, 0.3, 121)
    return {"v_out": v_out, "current_out": 3e-7 - model.gds * v_out}


def ac_sweep(model, dc_gain=9.95):
    frequency = np.logspace(4, 8, 81)
    return {"frequency": frequency, "gain": dc_gain / np.sqrt(1 + (frequency / model.pole) ** 2)}


def fit(model=KNOWN, **changes):
    records = {"transfer": ramp(model), "rout": rout_sweep(model), "ac": ac_sweep(model)}
    for name, change in changes.items():
        record, key = name.split("__")
        records[record] = dict(records[record])
        if change is None:
            del records[record][key]
        else:
            records[record][key] = change(records[record][key])
    return model_fit.fit(records["transfer"], records["rout"], records["ac"])


def test_known_model_comes_back():
    found = fit()
    assert found.gain_p == pytest.approx(10.3, abs=2e-3)
    assert found.gain_n == pytest.approx(9.7, abs=2e-3)
    assert found.iq == pytest.approx(11e-6, rel=1e-3)
    assert found.gds == pytest.approx(2e-6, rel=1e-6)
    assert found.pole == pytest.approx(2e6, rel=1e-3)
    assert found.offset == pytest.approx(-0.7e-6, abs=0.05e-6)
    assert found.v_rest == pytest.approx(1.5e-3, abs=1e-6)
    assert found.r_in == pytest.approx(200, rel=1e-3)
    assert found.v_slope == pytest.approx(0.05, rel=1e-3)

    # the fitted law gives back the transfer, compression included
    current_in = np.linspace(-0.85e-3, 0.85e-3, 341)
    assert np.max(np.abs(found.output(current_in) - KNOWN.output(current_in))) < 0.05e-6


def test_swapped_halves_are_seen():
    found = fit(replace(KNOWN, gain_p=9.7, gain_n=10.3))
    assert found.gain_p == pytest.approx(9.7, abs=2e-3)
    assert found.gain_n == pytest.approx(10.3, abs=2e-3)


def test_crossover_sits_at_the_halves_quiescent_current():
    # copies at twice the current put iq at twice the value
    found = fit(transfer__copy_n=lambda column: 2 * column, transfer__copy_p=lambda column: 2 * column)
    assert found.iq == pytest.approx(22e-6, rel=1e-3)


def test_lag_of_the_ramp_is_taken_off():
    # a record without the lag reads high by the time constant times the output's slope
    found = fit()
    unlagged = model_fit.fit(ramp(KNOWN, lag=False), rout_sweep(KNOWN), ac_sweep(KNOWN))
    expected = 10 * 1.7 / (2 * np.pi * KNOWN.pole)
    assert unlagged.offset - found.offset == pytest.approx(expected, rel=0.05)


def test_single_pole():
    dc_gain, pole = model_fit.dominant_pole(**ac_sweep(KNOWN, dc_gain=10))
    assert dc_gain == pytest.approx(10, rel=1e-4)
    assert pole == pytest.approx(2e6, rel=1e-4)


def test_conductance_sign():
    assert model_fit.conductance(**rout_sweep(KNOWN)) == pytest.approx(2e-6)
    rising = model_fit.conductance(np.linspace(-0.3, 0.3, 11), np.linspace(-1e-6, 1e-6, 11))
    assert rising == pytest.approx(-1e-6 / 0.3)
    with pytest.raises(MeasureError, match="fewer than 3"):
        model_fit.conductance(np.zeros(11), np.linspace(-1e-6, 1e-6, 11))


@pytest.mark.parametrize(
    "changes, phrase",
    [
        ({"transfer__copy_n": None}, "missing copy_n"),
        ({"rout__current_out": None}, "missing current_out"),
        ({"transfer__current_out": lambda column: np.where(column > 5e-3, np.nan, column)}, "not finite"),
        ({"transfer__current_in": lambda column: column / 2}, "full-scale"),
        ({"transfer__time": lambda column: column[::-1]}, "time does not rise"),
        ({"ac__gain": lambda column: column[:5]}, "differ in length"),
        ({"ac__gain": lambda column: np.full_like(column, 10.0)}, "-3 dB point"),
        ({"transfer__copy_p": lambda column: column * 0}, "a half is off"),
    ],
)
def test_bad_records_fail(changes, phrase):
    with pytest.raises(MeasureError, match=re.escape(phrase)):
        fit(**changes)


def test_residual_window():
    current_in = np.linspace(-0.85e-3, 0.85e-3, 681)
    transistors = 10 * current_in
    model = transistors + np.where(np.abs(current_in - 50e-6) < 1e-6, 3e-6, 0)
    model += np.where(current_in > 0.5e-3, 10e-6, 0)
    found = model_fit.residual(current_in, model, current_in, transistors)
    assert found == pytest.approx(3e-6)
    with pytest.raises(MeasureError, match="does not cover"):
        model_fit.residual(current_in / 20, model, current_in, transistors)


def test_fit_file_round_trip(tmp_path):
    path = tmp_path / "fit.json"
    KNOWN.save(path)
    assert model_fit.load(path) == KNOWN


@pytest.mark.parametrize("name, phrase", [
    ("model_fit_garbled.json", "not a model fit"),
    ("model_fit_missing_key.json", "keys are not"),
    ("model_fit_text_value.json", "not a finite number"),
    ("no_such_fit.json", "file not found"),
])
def test_bad_fit_files_fail(name, phrase):
    with pytest.raises(MeasureError, match=phrase):
        model_fit.load(CASES / name)


def test_card_names_the_models_parameters():
    source = (ROOT / "model" / "ragexc.va").read_text()
    declared = set(re.findall(r"parameter real (\w+)", source))
    card = KNOWN.card()
    given = set(re.findall(r"(\w+)=", card))
    assert given == {field.name for field in fields(model_fit.Model)}
    assert given <= declared
    assert declared - given == {"i_floor", "k_gate"}


def test_compiled_model_follows_its_equations(tmp_path):
    osdi = tmp_path / "ragexc.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ragexc.va"), "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / "fit.inc").write_text(KNOWN.card())
    (tmp_path / "dc.sp").write_text(
        "model at DC, OUT held at mid-supply\n"
        "Vdd vdd 0 1.62\nVmid vmid 0 0.81\nIin 0 xin dc 0\nVout out vmid 0\n"
        ".include fit.inc\nNdut xin out vmid vdd 0 ragexc_fit\n"
        ".control\n"
        f"pre_osdi {osdi}\n"
        "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        "dc Iin -0.8m 0.8m 0.05m\nlet v_xin = v(xin) - v(vmid)\nwrdata dc.txt i(vout) v_xin i(vdd)\n"
        ".endc\n.end\n"
    )
    subprocess.run(["ngspice", "-b", "dc.sp"], cwd=tmp_path, check=True, capture_output=True)
    rows = np.loadtxt(tmp_path / "dc.txt", skiprows=1)
    current_in, current_out, v_xin, supply = rows.T
    # each half's gate is a node that ngspice solves to its relative tolerance (1e-3)
    expected = KNOWN.output(current_in)
    assert np.all(np.abs(current_out - expected) <= 1e-3 * np.abs(expected) + 1e-9)
    spread = np.arcsinh(current_in / (2 * KNOWN.iq))
    expected_xin = KNOWN.v_rest + KNOWN.r_in * current_in + KNOWN.v_slope * spread
    assert np.all(np.abs(v_xin - expected_xin) <= 1e-3 * np.abs(expected_xin) + 1e-6)
    # the P half draws from VDD: about gain_p * 0.8 mA at the positive end
    assert -supply[-1] == pytest.approx(KNOWN.halves(0.8e-3)[0], rel=1e-3)


def tracking_case(track_p=0.6e-6, track_n=0.1e-6, edge_width=0.06, frequency=20e3):
    """The full-scale sine of the tracking fit, made by the model's own equations."""
    time = np.linspace(50e-6, 100e-6, 2001)
    current_in = 0.8e-3 * np.sin(2 * np.pi * frequency * time)
    v_out = 0.81 + 50 * KNOWN.output(current_in)
    for _ in range(3):
        out = model_fit.tracking_output(KNOWN, time, current_in, v_out, 1.62, 0.81, track_p, track_n, edge_width)
        v_out = 0.81 + 50 * out
    return time, current_in, out, frequency


def test_tracking_comes_back():
    time, current_in, out, frequency = tracking_case()
    found = model_fit.fit_tracking(KNOWN, time, current_in, out, frequency, 1.62)
    assert found["track_p"] == pytest.approx(0.6e-6, rel=0.02)
    assert found["track_n"] == pytest.approx(0.1e-6, rel=0.05)
    assert found["edge_width"] == pytest.approx(0.06, rel=0.02)


def test_tracking_needs_both_halves():
    time, current_in, out, frequency = tracking_case()
    with pytest.raises(MeasureError, match="fewer than 50 points"):
        model_fit.fit_tracking(KNOWN, time, current_in, np.abs(out), frequency, 1.62)


def test_crossing_windows_follow_the_sine():
    time = np.array([0.0, 2e-6, 48e-6, 50e-6, 52e-6, 25e-6, 75e-6, 99e-6])
    rising, falling = model_fit.crossing_windows(time, 10e3)
    assert list(rising) == [True, True, False, False, False, False, False, True]
    assert list(falling) == [False, False, True, True, True, False, False, False]


def recovery_case(rates):
    """A made-up model whose error at the crossings grows with the distance of each rate
    from its answer (in decades), each rate on its own part of the crossings."""
    frequency = 20e3
    time = np.linspace(50e-6, 100e-6, 2001)
    transistors = 4e-3 * np.sin(2 * np.pi * frequency * time)
    rising, falling = model_fit.crossing_windows(time, frequency)
    phase = (time * frequency) % 1
    parts = {"rise_p": rising & (phase < 0.5), "fall_p": falling & (phase < 0.5),
             "rise_n": falling & (phase >= 0.5), "fall_n": rising & (phase >= 0.5)}

    def simulate(trial):
        out = transistors.copy()
        for index, (name, part) in enumerate(parts.items()):
            out = out + (1 + index) * 1e-4 * (np.log10(trial[name]) - np.log10(rates[name])) * part
        return [out]

    return simulate, [(time, transistors, frequency)]


@pytest.mark.parametrize("rates", [
    {"rise_p": 2e6, "fall_p": 4e7, "rise_n": 1e6, "fall_n": 3e8},
    {"rise_p": 4e7, "fall_p": 2e6, "rise_n": 3e8, "fall_n": 1e6},
])
def test_recovery_rates_come_back(rates):
    simulate, runs = recovery_case(rates)
    found = model_fit.fit_recovery(simulate, runs)
    assert sorted(found) == sorted(rates)
    for name, rate in rates.items():
        assert np.log10(found[name]) == pytest.approx(np.log10(rate), abs=0.05)


def test_recovery_fails_on_bad_records():
    simulate, runs = recovery_case({"rise_p": 2e6, "fall_p": 4e6, "rise_n": 2e6, "fall_n": 4e6})
    with pytest.raises(MeasureError, match="no transistor record"):
        model_fit.fit_recovery(simulate, [])
    with pytest.raises(MeasureError, match="does not match"):
        model_fit.fit_recovery(lambda trial: [simulate(trial)[0][:-5]], runs)
    time, transistors, frequency = runs[0]
    garbled = transistors.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.fit_recovery(simulate, [(time, garbled, frequency)])

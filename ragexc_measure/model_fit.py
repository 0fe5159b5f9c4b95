"""Parameters of the behavioural model (model/ragexc.va) from transistor records."""

import json
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from . import MeasureError

# the gates' rates (e-folds of current per second) are searched in decades between these
RECOVERY_DECADES = (5.0, 10.0)

# Norton source resistance of every bench; its current is taken off the input
NORTON_OHM = 1e6

# the halves' law, in the order of least_squares' vector
LAW = ("gain_p", "gain_n", "loss_p", "loss_n", "knee_p", "knee_n", "order_p", "order_n", "offset")
LOWER = (5, 5, 0, 0, 0.2e-3, 0.2e-3, 1, 1, -50e-6)
UPPER = (15, 15, 1e-6, 1e-6, 50e-3, 50e-3, 12, 12, 50e-6)
START = (10, 10, 1e-9, 1e-9, 2e-3, 2e-3, 4, 4, 0)

# least_squares works in A/A, nA, mA and uA
SCALE = np.array((1, 1, 1e-9, 1e-9, 1e-3, 1e-3, 1, 1, 1e-6))


@dataclass
class Model:
    iq: float
    gain_p: float
    gain_n: float
    loss_p: float
    loss_n: float
    knee_p: float
    knee_n: float
    order_p: float
    order_n: float
    offset: float
    gds: float
    pole: float
    v_rest: float
    r_in: float
    v_slope: float
    rise_p: float = 1e12
    fall_p: float = 1e12
    rise_n: float = 1e12
    fall_n: float = 1e12
    track_p: float = 0.0
    track_n: float = 0.0
    edge_width: float = 0.1
    v_edge: float = 0.41

    def split(self, current_in):
        spread = np.sqrt(current_in**2 + 4 * self.iq**2)
        return (spread + current_in) / 2, (spread - current_in) / 2

    def halves(self, current_in):
        i4, i2 = self.split(np.asarray(current_in, dtype=float))
        current_p = half(i4, self.gain_p, self.loss_p, self.knee_p, self.order_p) + self.offset
        current_n = half(i2, self.gain_n, self.loss_n, self.knee_n, self.order_n)
        return current_p, current_n

    def output(self, current_in, v_out=0.0):
        current_p, current_n = self.halves(current_in)
        return current_p - current_n - self.gds * np.asarray(v_out)

    def card(self, name="ragexc_fit"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.8g}" for field in fields(self))
        return f".model {name} ragexc_model {values}\n"

    def save(self, path):
        with open(path, "w", encoding="ascii") as stream:
            json.dump(asdict(self), stream, indent=1)
            stream.write("\n")


def half(current, gain, loss, knee, order):
    return gain * (current - np.sqrt(loss * current)) / (1 + (current / knee) ** order)


def load(path):
    try:
        with open(path, encoding="ascii") as stream:
            values = json.load(stream)
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not a model fit ({error})") from None
    names = [field.name for field in fields(Model)]
    if not isinstance(values, dict) or sorted(values) != sorted(names):
        raise MeasureError(f"{path}: keys are not those of a model fit")
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise MeasureError(f"{path}: {name} is not a finite number")
    return Model(**values)


def checked(name, *columns):
    lengths = {len(column) for column in columns}
    if len(lengths) != 1:
        raise MeasureError(f"{name}: columns differ in length")
    for column in columns:
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{name}: a value is not finite")


def input_current(current_source, v_in):
    """Current into XIN: the source's current less what the Norton resistor takes."""
    return np.asarray(current_source) - np.asarray(v_in) / NORTON_OHM


def conductance(v_out, current_out):
    """Output conductance from OUT forced about mid-supply at no input.

    current_out flows out of OUT into the forcing source. The slope of its straight
    line over the window can be of either sign: at the hot corners the assists'
    handovers leave the current rising slightly with OUT.
    """
    v_out, current_out = np.asarray(v_out, float), np.asarray(current_out, float)
    checked("conductance", v_out, current_out)
    if len(v_out) < 3 or np.ptp(v_out) <= 0:
        raise MeasureError("conductance: fewer than 3 distinct OUT voltages")
    slope, _ = np.polyfit(v_out, current_out, 1)
    return -slope


def dominant_pole(frequency, gain):
    """Low-frequency gain and the pole of the single-pole response that fits |H|.

    1/|H|^2 is a straight line in f^2 for one pole; it is fitted from the lowest
    frequency up to the -3 dB point, so the higher poles stay out.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    checked("pole", frequency, gain)
    if len(frequency) < 4 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("pole: frequency is not a rising positive sweep of 4 points or more")
    if np.any(gain <= 0):
        raise MeasureError("pole: gain is not positive")
    low = gain[0]
    inside = gain >= low / np.sqrt(2)
    edge = int(np.argmin(inside)) if not np.all(inside) else len(gain)
    if edge == len(gain):
        raise MeasureError("pole: the sweep ends above the -3 dB point")
    if edge < 3:
        raise MeasureError("pole: fewer than 3 points above the -3 dB point")
    slope, intercept = np.polyfit(frequency[:edge] ** 2, 1 / gain[:edge] ** 2, 1)
    if not (slope > 0 and intercept > 0):
        raise MeasureError("pole: the response does not fall as one pole")
    return 1 / np.sqrt(intercept), np.sqrt(intercept / slope)


def quiescent_split(current_in, copy_n, copy_p, gain_p, gain_n):
    """iq, each side's current at no input, from the copies of the output devices."""
    current_in = np.asarray(current_in, float)
    if not current_in.min() < 0 < current_in.max():
        raise MeasureError("split: the sweep does not cross zero input")
    order = np.argsort(current_in)
    i_n = np.interp(0.0, current_in[order], np.asarray(copy_n, float)[order])
    i_p = np.interp(0.0, current_in[order], np.asarray(copy_p, float)[order])
    if not (i_n > 0 and i_p > 0):
        raise MeasureError(f"split: a half is off at no input ({i_n:.3g} A, {i_p:.3g} A)")
    return np.sqrt(i_n * i_p / (gain_p * gain_n))


def fit_law(current_in, target, iq_of):
    """Least-squares fit of the halves' law to the output current at zero OUT offset.

    iq_of(gain_p, gain_n) gives the split's quiescent current for the gains tried.
    """
    def residual(scaled):
        values = dict(zip(LAW, scaled * SCALE))
        iq = iq_of(values["gain_p"], values["gain_n"])
        model = Model(iq=iq, gds=0, pole=1, v_rest=0, r_in=0, v_slope=0, **values)
        return (model.output(current_in) - target) * 1e6

    result = least_squares(
        residual,
        np.array(START) / SCALE,
        bounds=(np.array(LOWER) / SCALE, np.array(UPPER) / SCALE),
        x_scale="jac",
    )
    if not result.success:
        raise MeasureError(f"law: the fit did not converge ({result.message})")
    values = dict(zip(LAW, result.x * SCALE))
    return values, iq_of(values["gain_p"], values["gain_n"])


def fit_input(current_in, v_xin, iq):
    """XIN against VMID: v_rest + r_in i + v_slope asinh(i / 2 iq).

    v_rest is XIN at no input, and the other two come from linear least squares.
    """
    order = np.argsort(current_in)
    v_rest = np.interp(0.0, current_in[order], v_xin[order])
    basis = np.column_stack((current_in, np.arcsinh(current_in / (2 * iq))))
    (r_in, v_slope), *_ = np.linalg.lstsq(basis, v_xin - v_rest, rcond=None)
    if r_in < 0 or v_slope < 0:
        raise MeasureError("input: XIN does not rise with the input current")
    return v_rest, r_in, v_slope


def fit(transfer, rout, ac, full_scale=0.85e-3):
    """Model from the three records, each a dict of columns.

    transfer: time, current_in (into XIN), current_out, v_out, v_xin (both against
    VMID), copy_n and copy_p (the halves' output devices), from a slow input ramp;
    rout: v_out, current_out; ac: frequency, gain.
    """
    for name, record, keys in (
        ("transfer", transfer, ("time", "current_in", "current_out", "v_out", "v_xin", "copy_n", "copy_p")),
        ("rout", rout, ("v_out", "current_out")),
        ("ac", ac, ("frequency", "gain")),
    ):
        missing = [key for key in keys if key not in record]
        if missing:
            raise MeasureError(f"{name}: missing {', '.join(missing)}")
        checked(name, *(np.asarray(record[key], float) for key in keys))

    current_in = np.asarray(transfer["current_in"], float)
    if len(current_in) < 50:
        raise MeasureError(f"transfer: {len(current_in)} points, at least 50 needed")
    if current_in.min() > -0.9 * full_scale or current_in.max() < 0.9 * full_scale:
        raise MeasureError("transfer: the sweep does not reach the full-scale input both ways")

    gds = conductance(rout["v_out"], rout["current_out"])
    _, pole = dominant_pole(ac["frequency"], ac["gain"])

    # The law is fitted to the current that the halves give before gds takes its share.
    # The output lags the ramp by the pole's time constant, about 1 uA at tt, so the
    # lag is added back.
    time = np.asarray(transfer["time"], float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("transfer: time does not rise")
    current_out = np.asarray(transfer["current_out"], float)
    lag = np.gradient(current_out, time) / (2 * np.pi * pole)
    target = current_out + lag + gds * np.asarray(transfer["v_out"], float)

    def iq_of(gain_p, gain_n):
        return quiescent_split(current_in, transfer["copy_n"], transfer["copy_p"], gain_p, gain_n)

    law, iq = fit_law(current_in, target, iq_of)
    v_rest, r_in, v_slope = fit_input(current_in, np.asarray(transfer["v_xin"], float), iq)
    return Model(iq=iq, gds=gds, pole=pole, v_rest=v_rest, r_in=r_in, v_slope=v_slope, **law)


def residual(current_in, model_out, transistor_in, transistor_out, window=1e-3):
    """Largest |model - transistors| where the transistors' output is within +-window."""
    order = np.argsort(current_in)
    inside = np.abs(transistor_out) <= window
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"residual: {np.count_nonzero(inside)} points within the window")
    low, high = current_in[order][0], current_in[order][-1]
    wanted = transistor_in[inside]
    if wanted.min() < low or wanted.max() > high:
        raise MeasureError("residual: the model's sweep does not cover the window")
    model = np.interp(wanted, current_in[order], np.asarray(model_out)[order])
    return np.max(np.abs(model - transistor_out[inside]))


def tracking_output(model, time, current_in, v_out, vdd, vmid, track_p, track_n, edge_width):
    """Output current of the static law behind the dominant pole, with the mirrors' ratios
    moved by the replica loops' lag behind OUT (v_out is OUT against VSS)."""
    time, v_out = np.asarray(time, float), np.asarray(v_out, float)
    current_p, current_n = model.halves(current_in)
    step = np.diff(time, prepend=time[0])
    keep = np.exp(-2 * np.pi * model.pole * step)
    held_p, held_n = np.empty_like(current_p), np.empty_like(current_n)
    held_p[0], held_n[0] = current_p[0], current_n[0]
    for k in range(1, len(time)):
        held_p[k] = current_p[k] + keep[k] * (held_p[k - 1] - current_p[k])
        held_n[k] = current_n[k] + keep[k] * (held_n[k - 1] - current_n[k])
    out_rate = np.gradient(v_out, time)
    share_p = 1 - track_p * np.exp((model.v_edge - (vdd - v_out)) / edge_width) * out_rate
    share_n = 1 + track_n * np.exp((model.v_edge - v_out) / edge_width) * out_rate
    return held_p * share_p - held_n * share_n - model.gds * (v_out - vmid)


def fit_tracking(model, time, current_in, transistor_out, frequency, vdd, load_ohm=50.0, floor=2e-3):
    """track_p, track_n and edge_width from a transistor record of a sine into the load.

    What is fitted is the harmonics' part of the difference: its fundamental and mean
    are taken out first, since the pole's phase is not the model's to mend here. Only
    the points where either half carries more than floor count, so that the crossings
    stay with the recovery's fit. OUT is mid-supply plus the load's drop.
    """
    time = np.asarray(time, float)
    transistor_out = np.asarray(transistor_out, float)
    current_in = np.asarray(current_in, float)
    checked("tracking", time, current_in, transistor_out)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("tracking: time does not rise")
    busy = np.abs(transistor_out) > floor
    if np.count_nonzero(transistor_out > floor) < 50 or np.count_nonzero(transistor_out < -floor) < 50:
        raise MeasureError("tracking: fewer than 50 points on a half beyond the floor")
    vmid = vdd / 2
    v_out = vmid + load_ohm * transistor_out
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(time)))

    def residual(scaled):
        track_p, track_n, edge_width = scaled * (1e-6, 1e-6, 1.0)
        output = tracking_output(model, time, current_in, v_out, vdd, vmid, track_p, track_n, edge_width)
        difference = output - transistor_out
        fundamental, *_ = np.linalg.lstsq(basis, difference, rcond=None)
        return (difference - basis @ fundamental)[busy] * 1e6

    result = least_squares(
        residual, np.array((0.3, 0.3, 0.1)),
        bounds=(np.array((0.0, 0.0, 0.02)), np.array((20.0, 20.0, 0.5))), x_scale="jac",
    )
    if not result.success:
        raise MeasureError(f"tracking: the fit did not converge ({result.message})")
    track_p, track_n, edge_width = result.x * (1e-6, 1e-6, 1.0)
    return {"track_p": track_p, "track_n": track_n, "edge_width": edge_width}


def crossing_windows(time, frequency, width=0.06):
    """Masks of the rising and the falling zero crossing of a sine input that starts at
    zero phase, each +-width of a period wide. The P half takes over at the rising one
    and the N half at the falling one."""
    phase = (np.asarray(time, float) * frequency) % 1.0
    rising = (phase < width) | (phase > 1 - width)
    falling = np.abs(phase - 0.5) < width
    return rising, falling


def fit_recovery(simulate, runs, rounds=2):
    """The gates' rates of the model that best follow the transistors through the crossings.

    runs is a list of (time, transistor_out, frequency), one for each transistor record
    of a sine input, and simulate(rates) runs the model with the rates given by name
    (rise_p, fall_p, rise_n, fall_n) on the same inputs and returns its output currents
    on those time points, in the same order. The rms error over the crossings of every
    run is minimised in log10 of each rate over RECOVERY_DECADES, one rate at a time, for
    the given rounds. A rate at the top of the range means that the gate shows no limit
    to fit.
    """
    if not runs:
        raise MeasureError("recovery: no transistor record")
    targets, windows = [], []
    for time, transistor_out, frequency in runs:
        time = np.asarray(time, float)
        transistor_out = np.asarray(transistor_out, float)
        checked("recovery", time, transistor_out)
        rising, falling = crossing_windows(time, frequency)
        if np.count_nonzero(rising) < 20 or np.count_nonzero(falling) < 20:
            raise MeasureError("recovery: fewer than 20 points at a crossing")
        targets.append(transistor_out)
        windows.append(rising | falling)

    names = ("rise_n", "fall_p", "rise_p", "fall_n")
    decades = {name: RECOVERY_DECADES[1] for name in names}

    def error(name, decade):
        trial = dict(decades, **{name: decade})
        outputs = simulate({key: 10 ** value for key, value in trial.items()})
        if len(outputs) != len(targets):
            raise MeasureError("recovery: the model gave another number of records")
        squares, count = 0.0, 0
        for model_out, target, window in zip(outputs, targets, windows):
            model_out = np.asarray(model_out, float)
            if model_out.shape != target.shape or not np.all(np.isfinite(model_out)):
                raise MeasureError("recovery: the model's record does not match the transistors'")
            squares += float(np.sum((model_out[window] - target[window]) ** 2))
            count += int(np.count_nonzero(window))
        return np.sqrt(squares / count)

    for _ in range(rounds):
        for name in names:
            result = minimize_scalar(
                lambda decade: error(name, decade),
                bounds=RECOVERY_DECADES, method="bounded", options={"xatol": 0.02},
            )
            if not np.isfinite(result.fun):
                raise MeasureError(f"recovery: the search for {name} failed")
            decades[name] = result.x
    return {name: 10 ** value for name, value in decades.items()}

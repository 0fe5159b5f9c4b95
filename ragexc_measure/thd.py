"""Total harmonic distortion over whole periods of a transient record."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError


@dataclass
class Spectrum:
    fundamental: float
    harmonics: np.ndarray

    @property
    def thd_db(self):
        return 20 * np.log10(np.sqrt(np.sum(self.harmonics**2)) / self.fundamental)

    @property
    def harmonics_dbc(self):
        with np.errstate(divide="ignore"):
            return 20 * np.log10(self.harmonics / self.fundamental)


def measure(time, value, f0, periods, harmonics):
    if not 0 < f0 < np.inf:
        raise MeasureError(f"f0 must be positive and finite, got {f0}")
    if periods < 1:
        raise MeasureError(f"periods must be at least 1, got {periods}")
    if harmonics < 2:
        raise MeasureError(f"harmonics must be at least 2, got {harmonics}")

    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time column is not increasing")

    # drop repeated time points, keeping the later value, so the spline sees a strict grid
    keep = np.append(steps > 0, True)
    time, value = time[keep], value[keep]

    # window: the last N whole periods
    span = periods / f0
    stop = time[-1]
    start = stop - span
    record = stop - time[0]
    if start < time[0] - 1e-6 / f0:
        raise MeasureError(
            f"record holds {record * f0:.3f} periods of {f0:g} Hz, {periods} asked"
        )
    start = max(start, time[0])

    inside = np.count_nonzero(time >= start)
    needed = periods * (2 * harmonics + 2)
    if inside < needed:
        raise MeasureError(
            f"{inside} points in the last {periods} periods, at least {needed} "
            f"needed to resolve {harmonics} harmonics"
        )

    # uniform resampling
    first = max(np.searchsorted(time, start, side="right") - 4, 0)
    spline = CubicSpline(time[first:], value[first:])
    samples_per_period = max(1024, 4 * harmonics)
    count = periods * samples_per_period
    grid = start + span * np.arange(count) / count
    samples = spline(grid)

    # coherent spectrum: harmonic h of f0 falls exactly in bin h * periods
    bins = np.fft.rfft(samples - np.mean(samples))
    amplitude = 2 * np.abs(bins) / count
    orders = np.arange(1, harmonics + 1)
    levels = amplitude[orders * periods]

    if levels[0] == 0:
        raise MeasureError("fundamental amplitude is zero")
    return Spectrum(levels[0], levels[1:])

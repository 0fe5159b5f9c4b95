"""Phase margin of a loop gain T(f) given as magnitude in dB and continuous phase in degrees."""

from dataclasses import dataclass

import numpy as np

from . import MeasureError


@dataclass
class Crossing:
    frequency: float
    margin_deg: float


def crossings(frequency, gain_db, phase_deg):
    """Every downward 0 dB crossing of the loop gain, with 180 + phase there.

    Returns an empty list when the loop gain never reaches 0 dB (a loop that is
    off at this operating point has no margin to judge).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if frequency.size < 3:
        raise MeasureError(f"{frequency.size} points, at least 3 are needed")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")
    if gain_db[-1] >= 0:
        raise MeasureError(
            f"loop gain is still {gain_db[-1]:.1f} dB at {frequency[-1]:.4g} Hz, the crossover is beyond the record"
        )
    if gain_db[0] >= 0 and abs(phase_deg[0]) > 90:
        raise MeasureError(
            f"loop gain has {phase_deg[0]:.1f} degrees at {frequency[0]:.4g} Hz, so the feedback is positive or the probe is reversed"
        )

    found = []
    log_frequency = np.log10(frequency)
    for index in np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]:
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        at = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        found.append(Crossing(10**at, 180.0 + phase))
    return found

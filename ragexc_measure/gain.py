"""Current gain as the slope of a least-squares line through a DC transfer."""

from dataclasses import dataclass

import numpy as np

from . import MeasureError

# The sweep is printed with eight digits, so the range edges get a small relative
# margin to keep a point such as 7.9999999e-04 inside an 8e-4 limit.
EDGE_MARGIN = 1e-6


@dataclass
class Fit:
    gain: float
    gain_positive: float
    gain_negative: float
    offset: float


def line(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def fit(current_in, current_out, fit_min, fit_max):
    if not 0 <= fit_min < fit_max:
        raise MeasureError(f"fit range [{fit_min:g}, {fit_max:g}] is not valid")

    magnitude = np.abs(current_in)
    selected = (magnitude >= fit_min * (1 - EDGE_MARGIN)) & (
        magnitude <= fit_max * (1 + EDGE_MARGIN)
    )
    positive = selected & (current_in > 0)
    negative = selected & (current_in < 0)

    for side, mask in (("positive", positive), ("negative", negative)):
        distinct = len(np.unique(current_in[mask]))
        if distinct < 3:
            raise MeasureError(
                f"{distinct} distinct {side} input points within "
                f"[{fit_min:g}, {fit_max:g}], at least 3 needed"
            )

    gain, offset = line(current_in[selected], current_out[selected])
    gain_positive, _ = line(current_in[positive], current_out[positive])
    gain_negative, _ = line(current_in[negative], current_out[negative])
    return Fit(gain, gain_positive, gain_negative, offset)

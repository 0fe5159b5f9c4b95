"""Small-signal output resistance from a DC sweep of the forced output voltage."""

import numpy as np

from . import MeasureError


def output_resistance(voltage, current):
    if len(voltage) < 5:
        raise MeasureError(f"{len(voltage)} sweep points, at least 5 needed")

    steps = np.diff(voltage)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("sweep column is not strictly monotonic")

    slope = np.gradient(current, voltage, edge_order=2)
    with np.errstate(divide="ignore"):
        return 1 / np.abs(slope)

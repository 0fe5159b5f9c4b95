"""Post-simulation measurements for the ragexc testbenches."""


class MeasureError(Exception):
    """A record or an option that cannot give a trustworthy figure."""

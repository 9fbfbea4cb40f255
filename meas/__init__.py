"""Measurements on ngspice results for the canal macro."""


class MeasureError(Exception):
    """A measurement that cannot be made from what the simulation left."""

"""Waveform measurements for the dill-tank benches."""


class MeasureError(Exception):
    """A waveform or figure that can't be measured."""

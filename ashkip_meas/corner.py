import os

from .wrdata import MeasurementError


def parameter(name):
    """A corner value that signoff sets in the environment, such as SIGNOFF_VDD."""
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None:
        raise MeasurementError(f"{key} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{key} = {text!r} is not a number")

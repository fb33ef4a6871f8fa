import numpy as np

from ladrem.waveforms import MeasurementError

# The straight line through the model's crossing counts at 0 and 100 C (model sweep at tt,
# runs/model_sweep_tt.csv). It holds for a typical part only, because the counts per degree follow
# the product of the ramp capacitor and the resistors, which has no trim.
CODE_AT_0C = 845.33
COUNTS_PER_C = 2.4573


def line(temperature, code):
    """Code at 0 C and counts per C of the line through a sweep's codes at 0 and 100 C."""
    temperature, code = np.asarray(temperature, float), np.asarray(code, float)
    if not (temperature.min() <= 0 and temperature.max() >= 100):
        raise MeasurementError("the sweep does not reach 0 and 100 C")
    if np.any(np.diff(temperature) <= 0):
        raise MeasurementError("the sweep's temperatures do not rise")
    at_0, at_100 = np.interp([0.0, 100.0], temperature, code)
    if at_100 <= at_0:
        raise MeasurementError("the code does not rise with temperature")
    return float(at_0), float((at_100 - at_0) / 100.0)


def temperature(code):
    """The temperature that a code stands for on the nominal line."""
    return (np.asarray(code, float) - CODE_AT_0C) / COUNTS_PER_C

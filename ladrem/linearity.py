import sys

import numpy as np

from ladrem.waveforms import MeasurementError, file_post, read

FILE = "linearity.txt"
FIT_POINTS = (0.0, 100.0)  # C
RANGE = (-40.0, 120.0)  # C
DEAD_VPTAT = 0.1  # V


def point(temperature, value, where):
    """The value at a swept temperature, which must be in the sweep."""
    found = np.nonzero(np.isclose(temperature, where, rtol=0, atol=1e-6))[0]
    if not len(found):
        raise MeasurementError(f"the sweep has no point at {where:g} C")
    return float(value[found[0]])


def dead_at(temperature, vptat, iref):
    """The swept temperatures at which the core carries no current, as text."""
    dead = (vptat < DEAD_VPTAT) | (iref <= 0)
    return ", ".join(f"{t:g}" for t in temperature[dead])


def load(path):
    """Temperature, V_PTAT and I_REF of the sweep, refusing a dead point."""
    columns = read(path, ["vptat", "iref"])
    temperature, vptat, iref = columns["scale"], columns["vptat"], columns["iref"]
    if np.any(np.diff(temperature) <= 0):
        raise MeasurementError(f"{path} repeats a temperature")
    for where in (*RANGE, *FIT_POINTS):
        point(temperature, vptat, where)

    # A dead point fails the run and is never dropped, because the self-biased core is
    # solved afresh at every temperature and may settle at zero current at any of them.
    if listed := dead_at(temperature, vptat, iref):
        raise MeasurementError(f"the core is dead at {listed} C (V_PTAT under {DEAD_VPTAT:g} V or no I_REF)")
    return temperature, vptat, iref


def fit_errors(temperature, ratio):
    """Distance of each point from the line through the fit points, in C."""
    cold, hot = (point(temperature, ratio, where) for where in FIT_POINTS)
    slope = (hot - cold) / (FIT_POINTS[1] - FIT_POINTS[0])
    if slope == 0:
        raise MeasurementError("the ratio is flat between the fit points")
    line = cold + slope * (temperature - FIT_POINTS[0])
    return (ratio - line) / slope


def nonlinearity(temperature, ratio):
    """The largest fit error over the range and the temperature where it occurs."""
    inside = (temperature >= RANGE[0] - 1e-6) & (temperature <= RANGE[1] + 1e-6)
    errors = np.abs(fit_errors(temperature, ratio))[inside]
    worst = int(np.argmax(errors))
    return float(errors[worst]), float(temperature[inside][worst])


def figures(path):
    temperature, vptat, iref = load(path)
    worst, where = nonlinearity(temperature, vptat / iref)
    return {
        "nonlinearity_c": worst,
        "nonlinearity_at_c": where,
        "vptat_hot_v": point(temperature, vptat, RANGE[1]),
    }


def main(argv=None):
    return file_post("linearity", FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

import sys

import numpy as np

from ladrem.linearity import DEAD_VPTAT, dead_at
from ladrem.waveforms import MeasurementError, file_post, read

FILE = "mismatch.txt"
SAMPLE_TEMP = 27.0  # C


def load(path):
    """The nominal ratio over the sweep and the sample ratio taken at SAMPLE_TEMP."""
    columns = read(path, ["vptat", "iref", "vptat_sample", "iref_sample"])
    temperature = columns["scale"]
    if np.any(np.diff(temperature) <= 0):
        raise MeasurementError(f"{path} repeats a temperature")

    # The sample is one operating point, which the deck writes into every row.
    for name in ("vptat_sample", "iref_sample"):
        if np.ptp(columns[name]) > 1e-9 * np.max(np.abs(columns[name])):
            raise MeasurementError(f"{path} has a column {name} that is not constant")

    if listed := dead_at(temperature, columns["vptat"], columns["iref"]):
        raise MeasurementError(f"the nominal core is dead at {listed} C")
    vptat_sample, iref_sample = columns["vptat_sample"][0], columns["iref_sample"][0]
    if vptat_sample < DEAD_VPTAT or iref_sample <= 0:
        raise MeasurementError(f"the sample core is dead at {SAMPLE_TEMP:g} C")
    return temperature, columns["vptat"] / columns["iref"], float(vptat_sample / iref_sample)


def reading(temperature, ratio, sample):
    """The temperature at which the nominal ratio equals the sample ratio."""
    step = np.diff(ratio)
    if np.all(step < 0):
        temperature, ratio = temperature[::-1], ratio[::-1]
    elif not np.all(step > 0):
        raise MeasurementError("the nominal ratio is not monotonic over the sweep")
    if not ratio[0] <= sample <= ratio[-1]:
        raise MeasurementError(f"the sample ratio {sample:g} lies outside the nominal {ratio[0]:g} to {ratio[-1]:g}")
    return float(np.interp(sample, ratio, temperature))


def figures(path):
    temperature, ratio, sample = load(path)
    if not temperature[0] <= SAMPLE_TEMP <= temperature[-1]:
        raise MeasurementError(f"the sweep does not reach {SAMPLE_TEMP:g} C")
    nominal = float(np.interp(SAMPLE_TEMP, temperature, ratio))
    return {
        "reading_c": reading(temperature, ratio, sample),
        "ratio_shift_pct": 100 * (sample / nominal - 1),
    }


def main(argv=None):
    return file_post("mismatch", FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

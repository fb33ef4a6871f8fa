import math
import os
import pathlib
import re
import sys

import numpy as np

from ladrem.convert import CLOCK_HZ
from ladrem.waveforms import MeasurementError, read, report

C_RAMP = 32e-12  # ramp_cap at typical
# Noise below about 1 kHz is common to the conversions that a calibration and a reading
# take within a millisecond, so the integrals start there.
F_LOW = 1e3
SIGMAS = 3


def operating_point(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = dict(re.findall(r"(?m)^(iref|vptat)\s*=\s*(\S+)", path.read_text()))
    try:
        iref, vptat = float(found["iref"]), float(found["vptat"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} lacks iref or vptat as numbers") from None
    if iref <= 0 or vptat <= 0:
        raise MeasurementError(f"{path} holds a dead operating point")
    return iref, vptat


def spectrum(path):
    columns = read(path, ["onoise_spectrum"])
    frequency, density = columns["scale"], columns["onoise_spectrum"]
    if frequency[0] > F_LOW or np.any(density < 0):
        raise MeasurementError(f"{path} does not reach {F_LOW:g} Hz or holds a negative density")
    return frequency, density


def rms(frequency, density, weight=None):
    """The root of the integral of density squared above F_LOW, with an optional weight."""
    keep = frequency >= F_LOW
    power = density[keep] ** 2 * (1 if weight is None else weight[keep])
    return math.sqrt(np.trapezoid(power, frequency[keep]))


def window_average(frequency, density, duration):
    """The rms of a noise averaged over a window: the integral weighted by sinc squared."""
    return rms(frequency, density, np.sinc(frequency * duration) ** 2)


def figures(iref, vptat, current, full, half):
    width = C_RAMP * vptat / iref
    counts = width * CLOCK_HZ
    volts_per_count = iref / C_RAMP / CLOCK_HZ
    threshold_full = rms(*full)
    threshold_half = rms(*half)
    current_full = window_average(*current, width) / iref
    current_half = window_average(*current, width / 2) / iref
    # d = 2 N_half - N_full carries twice the V_PTAT/2 noise, the reading once more the V_PTAT noise,
    # and the current's fluctuation between the two calibration ramps scales the whole count.
    variance = (4 * threshold_half**2 + 2 * threshold_full**2) / volts_per_count**2
    variance += counts**2 * (current_full**2 + current_half**2)
    sigma = math.sqrt(variance)
    return {
        "vth_full_uv": threshold_full * 1e6,
        "vth_half_uv": threshold_half * 1e6,
        "iref_ppm": current_full * 1e6,
        "sigma_lsb": sigma,
        "three_sigma_lsb": SIGMAS * sigma,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    iref, vptat = operating_point(folder / "noise_op.txt")
    report(figures(iref, vptat, spectrum(folder / "noise_iref.txt"), spectrum(folder / "noise_full.txt"),
                   spectrum(folder / "noise_half.txt")))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise: {error}")

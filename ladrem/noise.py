import math
import os
import pathlib
import re
import sys

import numpy as np

from ladrem.convert import CLOCK_HZ
from ladrem.waveforms import MeasurementError, read, report

# The controller holds SEN for SETTLE = 400 cycles between the two calibration conversions.
SETTLE_S = 400 / CLOCK_HZ
SIGMAS = 3
F_TOP = 10e6  # the spectra must reach this far

SPECTRA = {
    "vth_full": "noise_vth_full.txt", "vth_half": "noise_vth_half.txt",
    "cross_full": "noise_cross_full.txt", "cross_half": "noise_cross_half.txt",
    "iref": "noise_iref.txt", "vptat": "noise_vptat.txt", "vhalf": "noise_vhalf.txt", "taps": "noise_taps.txt",
}
COMPARATOR = {"full": "noise_comparator_full.txt", "half": "noise_comparator_half.txt"}


def named_numbers(path, names):
    """The numbers printed as 'name = value' in a file, every name required and positive."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", path.read_text()))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise MeasurementError(f"{path} lacks {name} as a number") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{path} holds {name} that is not finite")
    return values


def operating_point(folder):
    """I_REF, V_PTAT, V_PTAT/2 and the ramp's capacitance."""
    point = named_numbers(folder / "noise_op.txt", ("iref", "vptat", "vhalf_node"))
    point |= named_numbers(folder / "noise_cap.txt", ("cramp",))
    if min(point.values()) <= 0:
        raise MeasurementError("the noise bench's operating point is dead or its ramp has no capacitance")
    return point


def comparator_delay(path):
    """The comparator's delay on the ramp, refusing a run where CMP was not low before it."""
    values = named_numbers(path, ("delay", "before", "threshold"))
    if values["before"] >= values["threshold"]:
        raise MeasurementError(f"{path}: CMP was not low before the ramp reached the threshold")
    if values["delay"] <= 0:
        raise MeasurementError(f"{path}: the comparator tripped before the ramp reached its threshold")
    return values["delay"]


def spectrum(path, column="onoise_spectrum"):
    """Frequency and density of a noise run, which must reach F_TOP and hold no negative density."""
    columns = read(path, [column])
    frequency, density = columns["scale"], columns[column]
    if frequency[-1] < F_TOP or np.any(density < 0):
        raise MeasurementError(f"{path} does not reach {F_TOP:g} Hz or holds a negative density")
    return frequency, density


def on_grid(spectra):
    """Power densities of several runs on their one shared frequency grid."""
    grids = [frequency for frequency, _ in spectra.values()]
    for grid in grids[1:]:
        if len(grid) != len(grids[0]) or not np.allclose(grid, grids[0], rtol=1e-6):
            raise MeasurementError("the noise runs do not share one frequency grid")
    return grids[0], {name: density**2 for name, (_, density) in spectra.items()}


def averaging(frequency, duration):
    """Transfer of an average over the window that ends at the sampling instant."""
    return np.sinc(frequency * duration) * np.exp(1j * np.pi * frequency * duration)


def threshold_variance(frequency, power, point, delays, gap):
    """Variance of y_half(t1) - y_full(t2), y being the relative error of C V_TH / I_REF.

    V_TH is seen through the comparator, which averages it over its delay, and I_REF through the
    ramp, which averages it over the ramp. Cross-spectra come from the spectra of differences and
    are taken as real.
    """
    full, half, current = point["vptat"] ** 2, point["vhalf_node"] ** 2, point["iref"] ** 2
    v_full, v_half, i = power["vth_full"] / full, power["vth_half"] / half, power["iref"] / current
    full_current = (v_full + i - power["cross_full"] / full) / 2
    half_current = (v_half + i - power["cross_half"] / half) / 2
    taps = (power["vhalf"] / half + power["vptat"] / full - power["taps"] / half) / 2

    ramp_full = point["cramp"] * point["vptat"] / point["iref"]
    ramp_half = point["cramp"] * point["vhalf_node"] / point["iref"]
    seen_full, seen_half = np.sinc(frequency * delays["full"]), np.sinc(frequency * delays["half"])
    averaged_full, averaged_half = averaging(frequency, ramp_full), averaging(frequency, ramp_half)

    own_half = seen_half**2 * v_half + abs(averaged_half) ** 2 * i - 2 * seen_half * averaged_half.real * half_current
    own_full = seen_full**2 * v_full + abs(averaged_full) ** 2 * i - 2 * seen_full * averaged_full.real * full_current
    cross = (seen_half * seen_full * taps + averaged_half * np.conj(averaged_full) * i
             - seen_half * np.conj(averaged_full) * half_current - seen_full * averaged_half * full_current)
    density = own_half + own_full - 2 * (cross * np.exp(-2j * np.pi * frequency * gap)).real
    return float(np.trapezoid(density, frequency)), float(np.trapezoid(own_full, frequency))


def comparator_variance(frequency, density, delay):
    """Input-referred comparator noise in V^2, averaged over its own delay."""
    return float(np.trapezoid(density**2 * np.sinc(frequency * delay) ** 2, frequency))


def figures(frequency, power, point, delays, comparator):
    """Noise of the stored offset d = 2 N_half - N_full and of one reading, in counts."""
    ramp_full = point["cramp"] * point["vptat"] / point["iref"]
    counts = ramp_full * CLOCK_HZ
    volts_per_count = point["vptat"] / counts
    gap = delays["half"] + SETTLE_S + ramp_full
    threshold, reading = threshold_variance(frequency, power, point, delays, gap)
    comparator_half = comparator_variance(*comparator["half"], delays["half"])
    comparator_full = comparator_variance(*comparator["full"], delays["full"])

    threshold_counts = counts**2 * threshold
    comparator_counts = (4 * comparator_half + comparator_full) / volts_per_count**2
    sigma = math.sqrt(threshold_counts + comparator_counts)
    return {
        "sigma_lsb": sigma,
        "three_sigma_lsb": SIGMAS * sigma,
        "threshold_sigma_lsb": math.sqrt(threshold_counts),
        "comparator_sigma_lsb": math.sqrt(comparator_counts),
        "reading_sigma_lsb": math.sqrt(counts**2 * reading + comparator_full / volts_per_count**2),
        "comparator_full_uv": 1e6 * math.sqrt(comparator_full),
        "comparator_half_uv": 1e6 * math.sqrt(comparator_half),
        "delay_full_ns": 1e9 * delays["full"],
        "delay_half_ns": 1e9 * delays["half"],
    }


def load(folder):
    folder = pathlib.Path(folder)
    point = operating_point(folder)
    frequency, power = on_grid({name: spectrum(folder / file) for name, file in SPECTRA.items()})
    comparator = {tap: spectrum(folder / file, "inoise_spectrum") for tap, file in COMPARATOR.items()}
    on_grid({"grid": (frequency, frequency), **comparator})
    delays = {tap: comparator_delay(folder / f"noise_delay_{tap}.txt") for tap in COMPARATOR}
    return frequency, power, point, delays, comparator


def main():
    report(figures(*load(os.environ.get("SIGNOFF_DIR", "."))))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise: {error}")

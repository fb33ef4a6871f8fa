import math
import os
import pathlib
import re
import sys

import numpy as np

from ladrem.convert import CLOCK_HZ, SETTLE_CYCLES
from ladrem.waveforms import MeasurementError, read, report

# CONTROLLER TIMING
# Every conversion holds SEN for SETTLE cycles. The four cycles beyond it are the launch,
# about three cycles of synchroniser latency and the finish, after which the next conversion is
# launched at once.
OVERHEAD_CYCLES = 4
SETTLE_S = SETTLE_CYCLES / CLOCK_HZ
CONVERSION_S = (SETTLE_CYCLES + OVERHEAD_CYCLES) / CLOCK_HZ  # besides the ramp and the delay
PAIRS_LOG2 = range(11)
READINGS_LOG2 = range(5)

SIGMAS = 3
F_TOP = 10e6  # the spectra must reach this far
# The one-pair figures integrate from 100 Hz, the bottom of the bench's first sweeps, so that
# they stay comparable with their records. The averaged figures start at 1 / (N T) instead.
ONE_PAIR_FROM = 100.0

# COMB INTEGRATION
# Below DENSE_PERIODS / T the comb is sampled at POINTS per lobe width 1 / (N T). Above it the
# comb's mean over a period, 1 / N, stands in, on a grid of POINTS per period 1 / T that still
# resolves the densities' own ripple from the gaps between samples, all shorter than T.
DENSE_PERIODS = 64
POINTS = 16

# DEGREES PER COUNT
# The least-squares line through the typical transfer from -40 to 120 C reaches zero code near
# -344 C, so one count is worth (T + 344 C) / counts at an operating point of the PTAT ramp.
ZERO_CODE_C = -344.0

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
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text()))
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
    """I_REF, V_PTAT, V_PTAT/2, the ramp's capacitance and the simulator's temperature."""
    point = named_numbers(folder / "noise_op.txt", ("iref", "vptat", "vhalf_node"))
    point |= named_numbers(folder / "noise_cap.txt", ("cramp",))
    if min(point.values()) <= 0:
        raise MeasurementError("the noise bench's operating point is dead or its ramp has no capacitance")
    point |= named_numbers(folder / "noise_op.txt", ("celsius",))
    if not ZERO_CODE_C < point["celsius"] < 200:
        raise MeasurementError(f"the noise bench ran at {point['celsius']:g} C")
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


def ramp_time(point, level):
    """C_RAMP V / I_REF at the operating point, V being V_PTAT or V_PTAT/2."""
    return point["cramp"] * point[level] / point["iref"]


def averaging(frequency, duration):
    """Transfer of an average over the window that ends at the sampling instant."""
    return np.sinc(frequency * duration) * np.exp(1j * np.pi * frequency * duration)


def threshold_densities(frequency, power, point, delays, gap):
    """Densities of y_half(t1) - y_full(t2) and of y_full alone, y being the relative error of
    C V_TH / I_REF.

    V_TH is seen through the comparator, which averages it over its delay, and I_REF through the
    ramp, which averages it over the ramp. Cross-spectra come from the spectra of differences and
    are taken as real.
    """
    full, half, current = point["vptat"] ** 2, point["vhalf_node"] ** 2, point["iref"] ** 2
    v_full, v_half, i = power["vth_full"] / full, power["vth_half"] / half, power["iref"] / current
    full_current = (v_full + i - power["cross_full"] / full) / 2
    half_current = (v_half + i - power["cross_half"] / half) / 2
    taps = (power["vhalf"] / half + power["vptat"] / full - power["taps"] / half) / 2

    ramp_full, ramp_half = ramp_time(point, "vptat"), ramp_time(point, "vhalf_node")
    seen_full, seen_half = np.sinc(frequency * delays["full"]), np.sinc(frequency * delays["half"])
    averaged_full, averaged_half = averaging(frequency, ramp_full), averaging(frequency, ramp_half)

    own_half = seen_half**2 * v_half + abs(averaged_half) ** 2 * i - 2 * seen_half * averaged_half.real * half_current
    own_full = seen_full**2 * v_full + abs(averaged_full) ** 2 * i - 2 * seen_full * averaged_full.real * full_current
    cross = (seen_half * seen_full * taps + averaged_half * np.conj(averaged_full) * i
             - seen_half * np.conj(averaged_full) * half_current - seen_full * averaged_half * full_current)
    density = own_half + own_full - 2 * (cross * np.exp(-2j * np.pi * frequency * gap)).real
    return density, own_full


def threshold_variance(frequency, power, point, delays, gap):
    """Variances of y_half(t1) - y_full(t2) and of y_full, from ONE_PAIR_FROM upwards."""
    density, own_full = threshold_densities(frequency, power, point, delays, gap)
    band = frequency >= ONE_PAIR_FROM * (1 - 1e-9)
    return (float(np.trapezoid(density[band], frequency[band])),
            float(np.trapezoid(own_full[band], frequency[band])))


def comparator_variance(frequency, density, delay):
    """Input-referred comparator noise in V^2, averaged over its own delay."""
    band = frequency >= ONE_PAIR_FROM * (1 - 1e-9)
    return float(np.trapezoid(density[band] ** 2 * np.sinc(frequency[band] * delay) ** 2, frequency[band]))


def comparator_density(frequency, half, full, delays, gap):
    """Density of 2 v(t1) - v(t2) in V^2/Hz, v being the comparator's input noise.

    half and full are the power densities at the two thresholds. They are one device's noise,
    so they are taken as fully coherent, and only the part slower than the gap cancels.
    """
    seen_half, seen_full = np.sinc(frequency * delays["half"]), np.sinc(frequency * delays["full"])
    coherent = np.sqrt(half * full) * np.cos(2 * np.pi * frequency * gap)
    return 4 * seen_half**2 * half + seen_full**2 * full - 4 * seen_half * seen_full * coherent


def figures(frequency, power, point, delays, comparator):
    """Noise of the stored offset d = 2 N_half - N_full and of one reading, in counts."""
    ramp_full = ramp_time(point, "vptat")
    counts = ramp_full * CLOCK_HZ
    volts_per_count = point["vptat"] / counts
    # The one-pair figures keep the gap of their records, without the four overhead cycles.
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


# AVERAGED MODE
def timing(point, delays):
    """Gap between the two crossings of a pair, and the lengths of a pair and of a reading."""
    ramp_half, ramp_full = ramp_time(point, "vhalf_node"), ramp_time(point, "vptat")
    return {
        "gap": delays["half"] + CONVERSION_S + ramp_full,
        "pair": 2 * CONVERSION_S + ramp_half + delays["half"] + ramp_full + delays["full"],
        "reading": CONVERSION_S + ramp_full + delays["full"],
    }


def loglog(frequency, power):
    """Log-log interpolation of a power density, refusing frequencies outside its run."""
    log_frequency = np.log(frequency)
    log_power = np.log(np.maximum(power, 1e-300))

    def at(grid):
        if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
            raise MeasurementError(f"{grid[0]:g} to {grid[-1]:g} Hz lies outside the runs, "
                                   f"{frequency[0]:g} to {frequency[-1]:g} Hz")
        log_grid = np.clip(np.log(grid), log_frequency[0], log_frequency[-1])
        return np.exp(np.interp(log_grid, log_frequency, log_power))
    return at


def comb(frequency, period, count):
    """|sin(pi f N T) / (N sin(pi f T))|^2, the power transfer of a mean of N samples T apart."""
    phase = np.pi * frequency * period
    denominator = count * np.sin(phase)
    centre = np.abs(np.sin(phase)) < 1e-7
    ratio = np.divide(np.sin(count * phase), denominator, out=np.ones_like(phase), where=~centre)
    return ratio**2


def comb_variances(density, period, counts, highest, lowest=None):
    """Integral of density(f) times the comb of each count, from 1 / (count period) or from
    lowest up to highest. density is a function of a frequency array.

    The dense grid is aligned to the lobes, so that the trapezoid rule sums every whole period of
    the comb exactly.
    """
    edge = min(DENSE_PERIODS / period, highest)
    spacing = 1 / (POINTS * period)
    upper = 0.0
    if highest > edge:
        grid = np.linspace(edge, highest, int(np.ceil((highest - edge) / spacing)) + 1)
        upper = float(np.trapezoid(density(grid), grid))

    variances = {}
    for count in counts:
        step = spacing / count
        start = 1 / (count * period) if lowest is None else lowest
        first = math.ceil(start / step - 1e-6)
        grid = np.arange(first, math.floor(edge / step + 1e-6) + 1) * step
        if first * step > start:
            grid = np.concatenate(([start], grid))
        variances[count] = float(np.trapezoid(density(grid) * comb(grid, period, count), grid)) + upper / count
    return variances


def densities(frequency, power, point, delays, comparator):
    """One-pair densities of d and of a reading in counts^2/Hz, as functions of frequency."""
    counts = ramp_time(point, "vptat") * CLOCK_HZ
    volts_per_count = point["vptat"] / counts
    gap = timing(point, delays)["gap"]
    spectra = {name: loglog(frequency, value) for name, value in power.items()}
    half, full = (loglog(comparator[tap][0], comparator[tap][1] ** 2) for tap in ("half", "full"))

    def offset(grid):
        threshold, _ = threshold_densities(grid, {name: at(grid) for name, at in spectra.items()}, point, delays, gap)
        return counts**2 * threshold + comparator_density(grid, half(grid), full(grid), delays, gap) / volts_per_count**2

    def reading(grid):
        _, own_full = threshold_densities(grid, {name: at(grid) for name, at in spectra.items()}, point, delays, gap)
        return counts**2 * own_full + np.sinc(grid * delays["full"]) ** 2 * full(grid) / volts_per_count**2
    return offset, reading


def degrees_per_count(point):
    return (point["celsius"] - ZERO_CODE_C) / (ramp_time(point, "vptat") * CLOCK_HZ)


def resolved_step(sigma_c, per_count, readings_log2):
    """The larger of the mean's rms and its quantisation, half a count over 2^m, in C.

    The temperature word's own sixteenth of a degree is finer than this quantisation only for
    m = 0 and 1 at 0.41 C per count (tt), and for m = 0 to 2 at 0.53 C per count (fast, 120 C).
    Beyond that the word's sixteenth is the coarser step.
    """
    return max(sigma_c, 0.5 / 2**readings_log2 * per_count)


def averaged(frequency, power, point, delays, comparator, reading_sigma_lsb):
    """Noise of d averaged over 2^k pairs and of the mean of 2^m readings, back to back."""
    times = timing(point, delays)
    lowest = 1 / (2 ** max(PAIRS_LOG2) * times["pair"])
    if frequency[0] > lowest or comparator["half"][0][0] > lowest or comparator["full"][0][0] > lowest:
        raise MeasurementError(f"the noise runs start above {lowest:.3g} Hz, the bottom of the longest average")
    offset, reading = densities(frequency, power, point, delays, comparator)
    highest = min(frequency[-1], comparator["half"][0][-1], comparator["full"][0][-1])
    pairs = comb_variances(offset, times["pair"], [2**k for k in PAIRS_LOG2], highest)
    readings = comb_variances(reading, times["reading"], [2**m for m in READINGS_LOG2], highest)

    per_count = degrees_per_count(point)
    result = {
        "averaged_three_sigma_lsb": SIGMAS * math.sqrt(pairs[2 ** max(PAIRS_LOG2)]),
        "pair_us": 1e6 * times["pair"],
        "reading_us": 1e6 * times["reading"],
        "degrees_per_count": per_count,
        "reading_sigma_c": reading_sigma_lsb * per_count,
    }
    for k in PAIRS_LOG2:
        result[f"averaged_k{k}_three_sigma_lsb"] = SIGMAS * math.sqrt(pairs[2**k])
    # Ready after the default pair and then 2^k averaged pairs, all back to back from the first
    # launch. The reset synchroniser and the CLEAR state ahead of it are not counted.
    for k in PAIRS_LOG2:
        result[f"ready_k{k}_ms"] = 1e3 * (2**k + 1) * times["pair"]
    for m in READINGS_LOG2:
        sigma_c = math.sqrt(readings[2**m]) * per_count
        result[f"reading_m{m}_sigma_c"] = sigma_c
        result[f"reading_m{m}_step_c"] = resolved_step(sigma_c, per_count, m)
    return result


def load(folder):
    folder = pathlib.Path(folder)
    point = operating_point(folder)
    frequency, power = on_grid({name: spectrum(folder / file) for name, file in SPECTRA.items()})
    comparator = {tap: spectrum(folder / file, "inoise_spectrum") for tap, file in COMPARATOR.items()}
    on_grid({"grid": (frequency, frequency), **comparator})
    delays = {tap: comparator_delay(folder / f"noise_delay_{tap}.txt") for tap in COMPARATOR}
    return frequency, power, point, delays, comparator


def main():
    run = load(os.environ.get("SIGNOFF_DIR", "."))
    one_pair = figures(*run)
    report(one_pair | averaged(*run, one_pair["reading_sigma_lsb"]))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise: {error}")

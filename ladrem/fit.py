import math

import numpy as np
from scipy.optimize import least_squares

from ladrem.waveforms import MeasurementError

REFERENCE_C = 27.0  # the model's polynomials run in T - 27 C
DEGREE = 5
LEAKAGE_REFERENCE_C = 120.0

# The parameters of ladrem_model, in the order of its parameter list.
NAMES = ("IREF_0", "IREF_1", "IREF_2", "IREF_3", "IREF_4", "IREF_5",
         "VPTAT_0", "VPTAT_1", "VPTAT_2", "VPTAT_3", "VPTAT_4", "VPTAT_5", "HALF_RATIO", "DRAG",
         "C_RAMP", "BEND", "LEAK_120", "LEAK_DOUBLE", "START_DELAY", "OFFSET",
         "DELAY_0", "DELAY_VTH", "DELAY_TEMP", "OVERDRIVE", "OVERDRIVE_TEMP")


# THE MODEL'S EQUATIONS
def polynomial(prefix, parameters, celsius):
    x = np.asarray(celsius, dtype=float) - REFERENCE_C
    total = 0.0
    for k in range(DEGREE, 0, -1):
        total = x * (parameters[f"{prefix}_{k}"] + total)
    return parameters[f"{prefix}_0"] * (1 + total)


def iref(parameters, celsius):
    return polynomial("IREF", parameters, celsius)


def vptat(parameters, celsius):
    return polynomial("VPTAT", parameters, celsius)


def leakage(parameters, celsius):
    return parameters["LEAK_120"] * 2.0 ** ((np.asarray(celsius, dtype=float) - LEAKAGE_REFERENCE_C)
                                             / parameters["LEAK_DOUBLE"])


def ramp_time(volts, current, leak, capacitance, bend):
    """Time for C dV/dt = I (1 - BEND V) - I_LEAK to reach volts from 0 V."""
    volts = np.asarray(volts, dtype=float)
    net = current - leak
    g = bend * current
    if g == 0:
        return capacitance * volts / net
    if np.any(g * volts >= net):
        raise MeasurementError("the ramp never reaches its threshold with this bend")
    return -capacitance / g * np.log1p(-g * volts / net)


def model_ramp_time(parameters, volts, celsius, units=1):
    return ramp_time(volts, float(iref(parameters, celsius)), float(leakage(parameters, celsius)),
                     units * parameters["C_RAMP"], parameters["BEND"])


def ramp_slope(parameters, volts, celsius):
    current = float(iref(parameters, celsius))
    return (current * (1 - parameters["BEND"] * volts) - float(leakage(parameters, celsius))) / parameters["C_RAMP"]


def tap_voltage(parameters, ratio, celsius):
    """A tap while the ramp runs: its DC value raised by DRAG times the ramp's slope."""
    dc = float(vptat(parameters, celsius))
    return ratio * (dc + parameters["DRAG"] * ramp_slope(parameters, ratio * dc, celsius))


# REFERENCES
def polynomial_fit(temperature, values):
    """The value at 27 C, the relative coefficients of a polynomial in T - 27 C and its worst
    relative residual."""
    temperature, values = np.asarray(temperature, dtype=float), np.asarray(values, dtype=float)
    if len(temperature) < 2 * (DEGREE + 1):
        raise MeasurementError(f"the fit needs at least {2 * (DEGREE + 1)} points, got {len(temperature)}")
    coefficients = np.polynomial.polynomial.polyfit(temperature - REFERENCE_C, values, DEGREE)
    if coefficients[0] <= 0:
        raise MeasurementError("the fitted value at 27 C is not positive")
    fitted = np.polynomial.polynomial.polyval(temperature - REFERENCE_C, coefficients)
    worst = float(np.max(np.abs(values / fitted - 1)))
    return float(coefficients[0]), [float(c / coefficients[0]) for c in coefficients[1:]], worst


def references(sweep, ramp_held):
    """V_PTAT and the tap ratio from the DC sweep, and the shape of I_REF, whose value at 0 V on the
    ramp follows once BEND is known."""
    vptat_0, vptat_k, vptat_residual = polynomial_fit(sweep["temperature"], sweep["vptat"])
    iref_0, iref_k, iref_residual = polynomial_fit(sweep["temperature"], sweep["iref"])
    ratio = np.asarray(sweep["vhalf"]) / np.asarray(sweep["vptat"])
    parameters = {"VPTAT_0": vptat_0, "IREF_0": iref_0, "HALF_RATIO": float(np.mean(ratio))}
    for k in range(DEGREE):
        parameters[f"VPTAT_{k + 1}"] = vptat_k[k]
        parameters[f"IREF_{k + 1}"] = iref_k[k]
    return parameters, {"vptat_fit_ppm": vptat_residual * 1e6, "iref_fit_ppm": iref_residual * 1e6,
                        "half_ratio_spread_ppm": float(np.ptp(ratio) / np.mean(ratio) * 1e6),
                        "ramp_held_v": ramp_held}


# SWITCH LEAKAGE
def leakage_fit(points):
    """LEAK_120 and LEAK_DOUBLE from the leakage at two temperatures, A."""
    if len(points) != 2:
        raise MeasurementError(f"the leakage fit needs two temperatures, got {len(points)}")
    (cold, cold_leak), (hot, hot_leak) = sorted(points.items())
    if cold_leak <= 0 or hot_leak <= cold_leak:
        raise MeasurementError(f"the leakage does not rise with temperature ({cold_leak:g} A at {cold} C, "
                               f"{hot_leak:g} A at {hot} C)")
    doubling = (hot - cold) / math.log2(hot_leak / cold_leak)
    return {"LEAK_120": hot_leak * 2.0 ** ((LEAKAGE_REFERENCE_C - hot) / doubling), "LEAK_DOUBLE": doubling}


# RAMP
def ramp_fit(ramps, parameters, ramp_held):
    """C_RAMP and BEND from ramps at several temperatures, each a (temperature, time, volts) with time
    from an arbitrary start. The DC sweep gave I_REF with the ramp held at ramp_held, so the current
    at 0 V is that over (1 - BEND ramp_held). Each ramp gets a start time of its own."""
    if not ramps:
        raise MeasurementError("the ramp fit has no ramp")
    held = [float(iref(parameters, temperature)) for temperature, _, _ in ramps]
    leaks = [float(leakage(parameters, temperature)) for temperature, _, _ in ramps]

    def residuals(x):
        capacitance, bend = x[0] * 1e-12, x[1]
        errors = []
        for (_, time, volts), current, leak, start in zip(ramps, held, leaks, x[2:]):
            zero = current / (1 - bend * ramp_held)
            g = bend * zero
            argument = np.maximum(1 - g * volts / (zero - leak), 1e-12)
            model = capacitance * volts / (zero - leak) if g == 0 else -capacitance / g * np.log(argument)
            errors.append((start * 1e-6 + model - time) * 1e9)
        return np.concatenate(errors)

    guesses = []
    for (_, time, volts), current in zip(ramps, held):
        slope, intercept = np.polyfit(time, volts, 1)
        guesses.append((current / slope * 1e12, -intercept / slope * 1e6))
    x0 = [np.mean([c for c, _ in guesses]), 0.0, *[s for _, s in guesses]]
    found = least_squares(residuals, x0, x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not found.success:
        raise MeasurementError(f"the ramp fit did not converge: {found.message}")
    errors = residuals(found.x)
    return {"C_RAMP": float(found.x[0] * 1e-12), "BEND": float(found.x[1])}, \
        {"ramp_fit_rms_ns": float(np.sqrt(np.mean(errors**2))), "ramp_fit_max_ns": float(np.max(np.abs(errors)))}


def held_to_zero(parameters, ramp_held):
    """IREF_0 moved from the held ramp level to 0 V with the fitted BEND."""
    parameters = dict(parameters)
    parameters["IREF_0"] /= 1 - parameters["BEND"] * ramp_held
    return parameters


# TAPS AND COMPARATOR
def drag_fit(points, parameters):
    """DRAG from the taps' rise above their DC values at the crossing, over dicts with the ratio,
    temperature, slope (V/s) and tap voltage (V) of each conversion. Each temperature gets an
    intercept of its own, which takes up the polynomial's residual there."""
    temperatures = sorted({p["temperature"] for p in points})
    for temperature in temperatures:
        slopes = [p["slope"] for p in points if p["temperature"] == temperature]
        if np.ptp(slopes) < 0.2 * np.mean(slopes):
            raise MeasurementError(f"the drag fit needs two slopes at {temperature:g} C")
    design = np.array([[p["slope"], *[float(p["temperature"] == t) for t in temperatures]] for p in points])
    rise = np.array([p["vth"] / p["ratio"] - float(vptat(parameters, p["temperature"])) for p in points])
    solution, _, rank, _ = np.linalg.lstsq(design, rise, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the drag fit is degenerate")
    errors = design @ solution - rise
    return {"DRAG": float(solution[0])}, {"drag_fit_max_uv": float(np.max(np.abs(errors)) * 1e6)}


def start_fit(points, parameters):
    """START_DELAY: the time from SEN falling to RAMP passing VTH plus the offset, less the model's
    ramp time to that level, averaged over conversions on the nominal ramp. Each dict holds the
    temperature, the level (V) and the time (s)."""
    if not points:
        raise MeasurementError("the start fit has no conversion")
    late = [p["time"] - float(model_ramp_time(parameters, p["level"], p["temperature"])) for p in points]
    return {"START_DELAY": float(np.mean(late))}, {"start_spread_ns": float(np.ptp(late) * 1e9)}


def delay_fit(points):
    """DELAY_0, DELAY_VTH, DELAY_TEMP, OVERDRIVE and OVERDRIVE_TEMP by least squares over dicts with
    the tap voltage (V), temperature (C), slope (V/s) and delay (s) of each conversion."""
    if len(points) < 8:
        raise MeasurementError(f"the delay fit needs at least 8 conversions, got {len(points)}")
    thresholds = {round(p["vth"], 6) for p in points}
    temperatures = {p["temperature"] for p in points}
    slopes = np.array([p["slope"] for p in points])
    if len(temperatures) < 2 or len(thresholds) < 2 or np.ptp(slopes) < 0.2 * np.mean(slopes):
        raise MeasurementError("the delay fit needs two temperatures, two thresholds and two slopes")
    if np.any(slopes <= 0):
        raise MeasurementError("a ramp slope is not positive")
    delays = np.array([p["delay"] for p in points])
    if np.any(delays <= 0):
        raise MeasurementError("a comparator delay is not positive")
    design = np.array([[1.0, p["vth"], p["temperature"] - REFERENCE_C, 1.0 / p["slope"],
                        (p["temperature"] - REFERENCE_C) / p["slope"]] for p in points])
    solution, _, rank, _ = np.linalg.lstsq(design, delays, rcond=None)
    if rank < design.shape[1] or solution[3] <= 0:
        raise MeasurementError("the delay fit is degenerate or gives no positive overdrive")
    errors = design @ solution - delays
    found = dict(zip(("DELAY_0", "DELAY_VTH", "DELAY_TEMP", "OVERDRIVE"), map(float, solution[:4])))
    found["OVERDRIVE_TEMP"] = float(solution[4] / solution[3])
    return found, {"delay_fit_rms_ns": float(np.sqrt(np.mean(errors**2)) * 1e9),
                   "delay_fit_max_ns": float(np.max(np.abs(errors)) * 1e9)}


def complete(parameters):
    """Every parameter of the model, finite."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise MeasurementError(f"the fit lacks {', '.join(missing)}")
    for name in NAMES:
        if not math.isfinite(parameters[name]):
            raise MeasurementError(f"{name} is not finite")
    return {name: float(parameters[name]) for name in NAMES}

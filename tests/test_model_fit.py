import math
import unittest

import numpy as np
from scipy.integrate import solve_ivp

from ladrem import fit
from ladrem.waveforms import MeasurementError

KNOWN = {
    "IREF_0": 210e-9, "IREF_1": 5e-4, "IREF_2": -5e-7, "IREF_3": 1.3e-9, "IREF_4": 3e-11, "IREF_5": 7e-13,
    "VPTAT_0": 0.36, "VPTAT_1": 3.2e-3, "VPTAT_2": 1.2e-6, "VPTAT_3": 2.7e-9, "VPTAT_4": 4e-11, "VPTAT_5": 1e-12,
    "HALF_RATIO": 0.5, "DRAG": 33e-9, "C_RAMP": 26e-12, "BEND": 0.02, "LEAK_120": 40e-12, "LEAK_DOUBLE": 12.0,
    "START_DELAY": 8e-9, "OFFSET": 0.3e-3, "DELAY_0": 150e-9, "DELAY_VTH": 60e-9, "DELAY_TEMP": 0.2e-9, "OVERDRIVE": 1.5e-3,
    "OVERDRIVE_TEMP": 4e-3,
}


class RampTime(unittest.TestCase):
    def test_straight_ramp(self):
        # 26 pF from 200 nA, 10 pA of it lost, reaches 0.4 V in 52.0026 us
        self.assertAlmostEqual(fit.ramp_time(0.4, 200e-9, 10e-12, 26e-12, 0.0) * 1e6, 52.0026, places=3)

    def test_bend_against_integration(self):
        current, leak, capacitance, bend = 200e-9, 30e-12, 26e-12, 0.3
        solved = solve_ivp(lambda t, v: [(current * (1 - bend * v[0]) - leak) / capacitance], (0, 80e-6), [0.0],
                           dense_output=True, rtol=1e-10, atol=1e-14)
        for time in (10e-6, 40e-6, 70e-6):
            volts = solved.sol(time)[0]
            self.assertAlmostEqual(fit.ramp_time(volts, current, leak, capacitance, bend) / time, 1.0, places=7)

    def test_positive_bend_slows_the_ramp(self):
        straight = fit.ramp_time(0.4, 200e-9, 0.0, 26e-12, 0.0)
        self.assertGreater(fit.ramp_time(0.4, 200e-9, 0.0, 26e-12, 0.1), straight)
        self.assertLess(fit.ramp_time(0.4, 200e-9, 0.0, 26e-12, -0.1), straight)

    def test_unreachable_threshold_fails(self):
        with self.assertRaises(MeasurementError):
            fit.ramp_time(0.5, 200e-9, 0.0, 26e-12, 2.5)


class References(unittest.TestCase):
    def sweep(self):
        temperature = np.arange(-40, 121, 5.0)
        return {"temperature": temperature, "vptat": fit.vptat(KNOWN, temperature),
                "vhalf": 0.5 * fit.vptat(KNOWN, temperature), "iref": fit.iref(KNOWN, temperature)}

    def test_polynomial_is_recovered(self):
        parameters, info = fit.references(self.sweep(), 0.2)
        for prefix in ("VPTAT", "IREF"):
            for k in range(fit.DEGREE + 1):
                name = f"{prefix}_{k}"
                self.assertAlmostEqual(parameters[name] / KNOWN[name], 1.0, places=4, msg=name)
        self.assertAlmostEqual(parameters["HALF_RATIO"], 0.5, places=9)
        self.assertLess(info["vptat_fit_ppm"], 1e-3)

    def test_known_value(self):
        # V_PTAT at 127 C: 0.36 (1 + 0.32 + 0.012 + 0.0027 + 0.004 + 0.01)
        self.assertAlmostEqual(float(fit.vptat(KNOWN, 127)), 0.36 * 1.3487, places=12)

    def test_too_few_points_fail(self):
        sweep = {name: values[:5] for name, values in self.sweep().items()}
        with self.assertRaises(MeasurementError):
            fit.references(sweep, 0.2)


class Leakage(unittest.TestCase):
    def test_known_doubling(self):
        # 5 pA at 80 C and 40 pA at 120 C: three doublings in 40 K
        found = fit.leakage_fit({80: 5e-12, 120: 40e-12})
        self.assertAlmostEqual(found["LEAK_DOUBLE"], 40 / 3, places=9)
        self.assertAlmostEqual(found["LEAK_120"], 40e-12, places=20)

    def test_order_of_the_points_does_not_matter(self):
        self.assertEqual(fit.leakage_fit({120: 40e-12, 100: 10e-12}), fit.leakage_fit({100: 10e-12, 120: 40e-12}))

    def test_extrapolated_to_120(self):
        found = fit.leakage_fit({60: 1e-12, 100: 4e-12})
        self.assertAlmostEqual(found["LEAK_120"] / 8e-12, 1.0, places=9)

    def test_falling_or_negative_leakage_fails(self):
        for points in ({80: 40e-12, 120: 5e-12}, {80: -1e-12, 120: 5e-12}, {120: 5e-12}):
            with self.assertRaises(MeasurementError):
                fit.leakage_fit(points)


class Ramp(unittest.TestCase):
    def ramps(self, parameters, held):
        ramps = []
        for temperature, start in ((-40, 1.0e-6), (27, 0.3e-6), (120, -0.2e-6)):
            current = float(fit.iref(parameters, temperature)) / (1 - parameters["BEND"] * held)
            leak = float(fit.leakage(parameters, temperature))
            volts = np.linspace(0.03, 0.3, 200)
            time = start + fit.ramp_time(volts, current, leak, parameters["C_RAMP"], parameters["BEND"])
            ramps.append((temperature, time, volts))
        return ramps

    def test_capacitor_and_bend_are_recovered(self):
        for bend in (0.02, -0.05):
            parameters = KNOWN | {"BEND": bend}
            found, info = fit.ramp_fit(self.ramps(parameters, 0.2), parameters, 0.2)
            self.assertAlmostEqual(found["C_RAMP"] / 26e-12, 1.0, places=6)
            self.assertAlmostEqual(found["BEND"], bend, places=5)
            self.assertLess(info["ramp_fit_max_ns"], 0.01)

    def test_held_current_moves_to_zero_volts(self):
        moved = fit.held_to_zero(KNOWN, 0.2)
        self.assertAlmostEqual(moved["IREF_0"], 210e-9 / (1 - 0.02 * 0.2), places=20)
        self.assertEqual(KNOWN["IREF_0"], 210e-9)

    def test_no_ramp_fails(self):
        with self.assertRaises(MeasurementError):
            fit.ramp_fit([], KNOWN, 0.2)


def conversions(slopes=(8000.0, 4000.0)):
    """Both taps at two slopes and three temperatures, with the taps dragged and the comparator's
    delay as the model has them."""
    points = []
    for temperature in (-40, 27, 120):
        for ratio in (0.5, 1.0):
            for slope in slopes:
                vth = ratio * (float(fit.vptat(KNOWN, temperature)) + KNOWN["DRAG"] * slope)
                x = temperature - 27
                delay = (KNOWN["DELAY_0"] + KNOWN["DELAY_VTH"] * vth + KNOWN["DELAY_TEMP"] * x
                         + KNOWN["OVERDRIVE"] * (1 + KNOWN["OVERDRIVE_TEMP"] * x) / slope)
                points.append({"ratio": ratio, "vth": vth, "temperature": temperature, "slope": slope, "delay": delay})
    return points


class Drag(unittest.TestCase):
    def test_known_drag(self):
        found, info = fit.drag_fit(conversions(), KNOWN)
        self.assertAlmostEqual(found["DRAG"] / 33e-9, 1.0, places=6)
        self.assertLess(info["drag_fit_max_uv"], 1e-6)

    def test_offset_of_one_temperature_is_taken_up(self):
        points = conversions()
        for point in points:
            if point["temperature"] == 120:
                point["vth"] += point["ratio"] * 0.4e-3
        self.assertAlmostEqual(fit.drag_fit(points, KNOWN)[0]["DRAG"] / 33e-9, 1.0, places=6)

    def test_tap_falling_with_the_slope_gives_a_negative_drag(self):
        points = conversions()
        for point in points:
            point["vth"] -= 2 * point["ratio"] * KNOWN["DRAG"] * point["slope"]
        self.assertAlmostEqual(fit.drag_fit(points, KNOWN)[0]["DRAG"] / -33e-9, 1.0, places=6)

    def test_one_slope_fails(self):
        with self.assertRaises(MeasurementError):
            fit.drag_fit(conversions(slopes=(8000.0, 8001.0)), KNOWN)


class Start(unittest.TestCase):
    def test_known_start(self):
        points = []
        for temperature, late in ((-40, 6e-9), (27, 8e-9), (120, 10e-9)):
            level = float(fit.vptat(KNOWN, temperature))
            points.append({"temperature": temperature, "level": level,
                           "time": late + float(fit.model_ramp_time(KNOWN, level, temperature))})
        found, info = fit.start_fit(points, KNOWN)
        self.assertAlmostEqual(found["START_DELAY"] * 1e9, 8.0, places=6)
        self.assertAlmostEqual(info["start_spread_ns"], 4.0, places=6)

    def test_early_crossing_gives_a_negative_start(self):
        level = float(fit.vptat(KNOWN, 27))
        point = {"temperature": 27, "level": level, "time": float(fit.model_ramp_time(KNOWN, level, 27)) - 5e-9}
        self.assertAlmostEqual(fit.start_fit([point], KNOWN)[0]["START_DELAY"] * 1e9, -5.0, places=6)

    def test_nothing_fails(self):
        with self.assertRaises(MeasurementError):
            fit.start_fit([], KNOWN)


class Delay(unittest.TestCase):
    def test_known_delays_are_recovered(self):
        found, info = fit.delay_fit(conversions())
        for name in ("DELAY_0", "DELAY_VTH", "DELAY_TEMP", "OVERDRIVE", "OVERDRIVE_TEMP"):
            self.assertAlmostEqual(found[name] / KNOWN[name], 1.0, places=6, msg=name)
        self.assertLess(info["delay_fit_max_ns"], 1e-6)

    def test_one_slope_fails(self):
        with self.assertRaises(MeasurementError):
            fit.delay_fit(conversions(slopes=(8000.0, 8001.0)))

    def test_negative_delay_fails(self):
        points = conversions()
        points[3]["delay"] = -10e-9
        with self.assertRaises(MeasurementError):
            fit.delay_fit(points)


class Tap(unittest.TestCase):
    def test_drag_raises_each_tap_in_proportion(self):
        slope = float(fit.ramp_slope(KNOWN, 0.36, 27))
        self.assertAlmostEqual(slope, (210e-9 * (1 - 0.02 * 0.36) - 40e-12 * 2 ** (-93 / 12)) / 26e-12, places=6)
        full, half = fit.tap_voltage(KNOWN, 1.0, 27), fit.tap_voltage(KNOWN, 0.5, 27)
        self.assertAlmostEqual(full - 0.36, 33e-9 * slope, places=12)
        self.assertAlmostEqual(half - 0.18, 0.5 * 33e-9 * float(fit.ramp_slope(KNOWN, 0.18, 27)), places=12)


class Complete(unittest.TestCase):
    def test_every_parameter_in_order(self):
        self.assertEqual(list(fit.complete(KNOWN)), list(fit.NAMES))

    def test_missing_or_not_finite_fails(self):
        for broken in ({name: value for name, value in KNOWN.items() if name != "BEND"}, KNOWN | {"OFFSET": math.nan}):
            with self.assertRaises(MeasurementError):
                fit.complete(broken)


if __name__ == "__main__":
    unittest.main()

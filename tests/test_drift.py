import unittest

import numpy as np

from ladrem import drift
from ladrem.waveforms import MeasurementError

VDD = 1.8
COUNT = 50e-9
SLOPE = 7e3  # V/s


def pair_wave(delay_half, delay_full, vptat=0.36, second_sen=90e-6, half_ends_late=False):
    """Two conversions of a straight ramp, with a known comparator delay at each threshold.

    The 1 ns grid puts each edge up to half a step off, so results agree within 0.05 count.
    """
    time = np.linspace(0, 220e-6, 220001)
    sen = np.zeros_like(time)
    en = np.zeros_like(time)
    ramp = np.zeros_like(time)
    events = []
    for start, threshold, delay in ((0.5e-6, vptat / 2, delay_half), (second_sen, vptat, delay_full)):
        fall = start + 20e-6
        trip = fall + threshold / SLOPE + delay
        if half_ends_late and threshold < vptat:
            trip = second_sen + 5e-6
        sen[(time >= start) & (time < fall)] = VDD
        en[(time >= start) & (time < trip)] = VDD
        ramping = (time >= fall) & (time < trip)
        ramp[ramping] = SLOPE * (time[ramping] - fall)
        events.append(fall)
    columns = {"scale": time, "v(sen)": sen, "v(en)": en, "v(xdut.ramp)": ramp,
               "v(xdut.vptat)": np.full_like(time, vptat), "v(xdut.vhalf)": np.full_like(time, vptat / 2)}
    return columns


class Pair(unittest.TestCase):
    def test_offset_is_twice_half_delay_less_full_delay(self):
        result = drift.pair(pair_wave(200e-9, 150e-9), VDD)
        self.assertAlmostEqual(result["offset"], (2 * 200e-9 - 150e-9) / COUNT, delta=0.05)
        self.assertAlmostEqual(result["full"] - result["full_reference"], 150e-9 / COUNT, delta=0.05)

    def test_half_conversion_overlapping_the_second_pulse_fails(self):
        with self.assertRaises(MeasurementError):
            drift.pair(pair_wave(200e-9, 200e-9, half_ends_late=True), VDD)


class Worst(unittest.TestCase):
    def test_same_delay_everywhere_is_no_error(self):
        pairs = {temp: drift.pair(pair_wave(200e-9, 200e-9), VDD) for temp in drift.TEMPERATURES}
        result = drift.figures(pairs)
        self.assertAlmostEqual(result["analog_error_lsb"], 0.0, delta=0.05)
        self.assertAlmostEqual(abs(result["error_lsb"]), 1.0, delta=0.05)

    def test_worst_pair_in_both_orders(self):
        # The conversion's own delay is 5 counts everywhere, so each error is 5 less the offset
        # of the calibration temperature: +1 and -2.5 here, with the larger one at either end.
        for offsets, calibrated_at in (((4.0, 5.0, 7.5), 120), ((7.5, 5.0, 4.0), -40)):
            pairs = {temp: {"offset": offset, "full": 105.0, "full_reference": 100.0}
                     for temp, offset in zip(drift.TEMPERATURES, offsets)}
            result = drift.figures(pairs)
            self.assertAlmostEqual(result["analog_error_lsb"], -2.5)
            self.assertAlmostEqual(result["error_lsb"], -3.5)
            self.assertEqual(result["calibrated_at_c"], calibrated_at)
            self.assertAlmostEqual(result["drift_lsb"], 3.5)

    def test_delay_falling_with_temperature(self):
        delays = {-40: 300e-9, 27: 200e-9, 120: 150e-9}
        pairs = {temp: drift.pair(pair_wave(delay, delay), VDD) for temp, delay in delays.items()}
        result = drift.figures(pairs)
        self.assertAlmostEqual(abs(result["analog_error_lsb"]), 150e-9 / COUNT, delta=0.05)
        self.assertEqual({result["calibrated_at_c"], result["converted_at_c"]}, {-40, 120})


if __name__ == "__main__":
    unittest.main()

import math
import pathlib
import unittest

import numpy as np

from ladrem import noise
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "noise"


def white(level, stop=1e9):
    frequency = np.logspace(2, math.log10(stop), 4001)
    return frequency, np.full_like(frequency, level)


class Integrals(unittest.TestCase):
    def test_white_noise_rms(self):
        frequency, density = white(1e-6, stop=1e6)
        self.assertAlmostEqual(noise.rms(frequency, density), 1e-6 * math.sqrt(1e6 - noise.F_LOW), delta=1e-6)

    def test_window_average_of_white_noise(self):
        # The average over T of white noise of density S has variance S^2 / (2 T), less the part
        # below F_LOW, where sinc^2 is nearly 1.
        frequency, density = white(1e-12)
        for duration in (50e-6, 100e-6):
            below = np.linspace(0, noise.F_LOW, 1001)
            expected = 1e-12 * math.sqrt(1 / (2 * duration) - np.trapezoid(np.sinc(below * duration) ** 2, below))
            self.assertAlmostEqual(noise.window_average(frequency, density, duration) / expected, 1.0, delta=0.01)


class Figures(unittest.TestCase):
    def test_threshold_noise_in_counts(self):
        # Only V_PTAT noise: sigma = sqrt(2) * rms / volts per count.
        iref, vptat = 200e-9, 0.36
        silent = white(0.0)
        full = white(1e-7, stop=1e6)
        result = noise.figures(iref, vptat, silent, full, silent)
        volts_per_count = iref / noise.C_RAMP / 20e6
        expected = math.sqrt(2) * noise.rms(*full) / volts_per_count
        self.assertAlmostEqual(result["sigma_lsb"], expected, delta=1e-3 * expected)
        self.assertAlmostEqual(result["three_sigma_lsb"], 3 * expected, delta=3e-3 * expected)

    def test_half_tap_counts_twice(self):
        iref, vptat = 200e-9, 0.36
        silent = white(0.0)
        some = white(1e-7, stop=1e6)
        only_full = noise.figures(iref, vptat, silent, some, silent)["sigma_lsb"]
        only_half = noise.figures(iref, vptat, silent, silent, some)["sigma_lsb"]
        self.assertAlmostEqual(only_half / only_full, math.sqrt(2), delta=1e-3)

    def test_current_noise_scales_with_count(self):
        silent = white(0.0)
        current = white(1e-13)
        short = noise.figures(200e-9, 0.18, current, silent, silent)["sigma_lsb"]
        long = noise.figures(200e-9, 0.36, current, silent, silent)["sigma_lsb"]
        # Twice the count over a window twice as long: sqrt(2) more.
        self.assertAlmostEqual(long / short, math.sqrt(2), delta=0.03)


class Files(unittest.TestCase):
    def test_operating_point(self):
        self.assertEqual(noise.operating_point(CASES / "op.txt"), (2.05e-07, 0.3633))

    def test_dead_operating_point_fails(self):
        with self.assertRaises(MeasurementError):
            noise.operating_point(CASES / "op_dead.txt")

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(MeasurementError):
            noise.operating_point(CASES / "absent.txt")
        with self.assertRaises(MeasurementError):
            noise.operating_point(CASES / "op_garbled.txt")
        with self.assertRaises(MeasurementError):
            noise.spectrum(CASES / "spectrum_garbled.txt")

    def test_spectrum_must_reach_low_frequency(self):
        with self.assertRaises(MeasurementError):
            noise.spectrum(CASES / "spectrum_high.txt")


if __name__ == "__main__":
    unittest.main()

import math
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

from ladrem import noise
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "noise"

FREQUENCY = np.logspace(2, 8, 6001)
POINT = {"iref": 200e-9, "vptat": 0.36, "vhalf_node": 0.18, "cramp": 32e-12}
DELAYS = {"full": 150e-9, "half": 150e-9}
COUNTS = 32e-12 * 0.36 / 200e-9 * 20e6  # 1152 counts at V_PTAT


def silent():
    return {name: np.zeros_like(FREQUENCY) for name in noise.SPECTRA}


def quiet_comparator():
    return {tap: (FREQUENCY, np.zeros_like(FREQUENCY)) for tap in ("full", "half")}


def band(low, high, level):
    return np.where((FREQUENCY >= low) & (FREQUENCY <= high), level, 0.0)


class Threshold(unittest.TestCase):
    def test_independent_white_thresholds(self):
        # Uncorrelated white threshold noise seen through a 150 ns average: each tap adds its
        # density times 1 / (2 * 150 ns) in relative terms.
        power = silent()
        power["vth_full"] = np.full_like(FREQUENCY, 1e-16)
        power["cross_full"] = power["vth_full"].copy()
        result = noise.figures(FREQUENCY, power, POINT, DELAYS, quiet_comparator())
        expected = COUNTS * math.sqrt(1e-16 / 0.36**2 / (2 * 150e-9))
        self.assertAlmostEqual(result["threshold_sigma_lsb"] / expected, 1.0, delta=0.02)

    def test_half_tap_noise_counts_against_its_own_level(self):
        # The same voltage noise at the V_PTAT/2 tap is twice as large relative to its threshold.
        full, half = silent(), silent()
        full["vth_full"] = full["cross_full"] = np.full_like(FREQUENCY, 1e-16)
        half["vth_half"] = half["cross_half"] = np.full_like(FREQUENCY, 1e-16)
        only_full = noise.figures(FREQUENCY, full, POINT, DELAYS, quiet_comparator())["threshold_sigma_lsb"]
        only_half = noise.figures(FREQUENCY, half, POINT, DELAYS, quiet_comparator())["threshold_sigma_lsb"]
        self.assertAlmostEqual(only_half / only_full, 2.0, delta=0.01)

    def test_common_noise_cancels_when_slow(self):
        # The same relative fluctuation on both taps, far below 1 / gap, leaves d nearly untouched.
        power = silent()
        common = band(100, 200, 1e-10)
        power["vth_full"] = power["vptat"] = power["cross_full"] = common * 0.36**2
        power["vth_half"] = power["vhalf"] = power["cross_half"] = common * 0.18**2
        result = noise.figures(FREQUENCY, power, POINT, DELAYS, quiet_comparator())
        alone = COUNTS * math.sqrt(1e-10 * 100)
        self.assertAlmostEqual(result["reading_sigma_lsb"] / alone, 1.0, delta=0.02)

        # What is left is the change over the gap, 2 sin(pi f gap), about 0.07 here.
        gap = DELAYS["half"] + noise.SETTLE_S + 32e-12 * 0.36 / 200e-9
        rms_frequency = math.sqrt((200**3 - 100**3) / (3 * 100))
        expected = alone * 2 * math.pi * gap * rms_frequency
        self.assertAlmostEqual(result["threshold_sigma_lsb"] / expected, 1.0, delta=0.03)

    def test_common_noise_doubles_at_half_the_gap_frequency(self):
        # At f = 1 / (2 gap) the two samples of a common fluctuation are opposite, so d sees
        # twice its amplitude.
        ramp = 32e-12 * 0.36 / 200e-9
        gap = DELAYS["half"] + noise.SETTLE_S + ramp
        frequency = 1 / (2 * gap)
        power = silent()
        common = band(frequency * 0.999, frequency * 1.001, 1e-10)
        width = np.trapezoid(common, FREQUENCY) / 1e-10
        power["vth_full"] = power["vptat"] = power["cross_full"] = common * 0.36**2
        power["vth_half"] = power["vhalf"] = power["cross_half"] = common * 0.18**2
        result = noise.figures(FREQUENCY, power, POINT, DELAYS, quiet_comparator())
        seen = np.sinc(frequency * 150e-9) ** 2
        expected = COUNTS * math.sqrt(4 * 1e-10 * width * seen)
        self.assertAlmostEqual(result["threshold_sigma_lsb"] / expected, 1.0, delta=0.02)

    def test_current_noise_matched_by_threshold_cancels(self):
        # I_REF and V_TH moving together leave C V_TH / I_REF unchanged at low frequency, while
        # the same two fluctuations taken as independent add.
        power = silent()
        common = band(100, 200, 1e-10)
        power["vth_full"] = common * 0.36**2
        power["iref"] = common * 200e-9**2
        independent = power | {"cross_full": 2 * common * 0.36**2}
        together = power | {"cross_full": 0 * common}
        apart = noise.figures(FREQUENCY, independent, POINT, DELAYS, quiet_comparator())["reading_sigma_lsb"]
        self.assertAlmostEqual(apart / (COUNTS * math.sqrt(2e-10 * 100)), 1.0, delta=0.02)
        joined = noise.figures(FREQUENCY, together, POINT, DELAYS, quiet_comparator())["reading_sigma_lsb"]
        self.assertLess(joined, 0.05 * apart)


class Comparator(unittest.TestCase):
    def test_half_comparator_counts_twice(self):
        # d = 2 N_half - N_full, so the half conversion's comparator noise counts twice.
        level = np.full_like(FREQUENCY, 100e-9)
        other = np.full_like(FREQUENCY, 50e-9)
        for half, full in ((level, other), (other, level)):
            result = noise.figures(FREQUENCY, silent(), POINT, DELAYS,
                                   {"half": (FREQUENCY, half), "full": (FREQUENCY, full)})
            window = 1 / (2 * 150e-9)
            volts_per_count = 0.36 / COUNTS
            expected = math.sqrt((4 * half[0] ** 2 + full[0] ** 2) * window) / volts_per_count
            self.assertAlmostEqual(result["comparator_sigma_lsb"] / expected, 1.0, delta=0.02)

    def test_larger_capacitor_gives_more_counts(self):
        level = np.full_like(FREQUENCY, 100e-9)
        comparator = {"half": (FREQUENCY, level), "full": (FREQUENCY, level)}
        small = noise.figures(FREQUENCY, silent(), POINT, DELAYS, comparator)["sigma_lsb"]
        large = noise.figures(FREQUENCY, silent(), POINT | {"cramp": 64e-12}, DELAYS, comparator)["sigma_lsb"]
        self.assertAlmostEqual(large / small, 2.0, delta=1e-6)


class Files(unittest.TestCase):
    def folder(self, *removed, replace=None):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for path in (CASES / "run").iterdir():
            if path.name not in removed:
                shutil.copy(path, folder / path.name)
        if replace:
            shutil.copy(CASES / replace[1], folder / replace[0])
        return folder

    def test_complete_run_loads(self):
        frequency, power, point, delays, comparator = noise.load(self.folder())
        self.assertEqual(point["iref"], 2.05e-07)
        self.assertEqual(delays["half"], 1.9e-07)
        self.assertEqual(set(power), set(noise.SPECTRA))

    def test_missing_files_fail(self):
        for name in ("noise_op.txt", "noise_cap.txt", "noise_taps.txt", "noise_comparator_half.txt",
                     "noise_delay_full.txt"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                noise.load(self.folder(name))

    def test_garbled_inputs_fail(self):
        for target, case in (("noise_op.txt", "op_garbled.txt"), ("noise_op.txt", "op_dead.txt"),
                             ("noise_iref.txt", "spectrum_garbled.txt"), ("noise_iref.txt", "spectrum_low.txt"),
                             ("noise_taps.txt", "spectrum_other_grid.txt"),
                             ("noise_delay_half.txt", "delay_high_before.txt"),
                             ("noise_delay_full.txt", "delay_negative.txt")):
            with self.subTest(case=case), self.assertRaises(MeasurementError):
                noise.load(self.folder(replace=(target, case)))


if __name__ == "__main__":
    unittest.main()

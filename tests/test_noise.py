import math
import pathlib
import shutil
import tempfile
import unittest

import numpy as np
from scipy.special import sici

from ladrem import noise, transfer
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "noise"

FREQUENCY = np.logspace(2, 8, 6001)
POINT = {"iref": 200e-9, "vptat": 0.36, "vhalf_node": 0.18, "cramp": 32e-12, "celsius": 27.0}
DELAYS = {"full": 150e-9, "half": 150e-9}
COUNTS = 32e-12 * 0.36 / 200e-9 * 20e6  # 1152 counts at V_PTAT
PAIR = 2 * 304 / 20e6 + 28.8e-6 + 57.6e-6 + 2 * 150e-9  # 117.1 us
READING = 304 / 20e6 + 57.6e-6 + 150e-9  # 72.95 us

# Spectra for the averaged figures reach down to 1 Hz.
LOW = np.logspace(0, 8, 1601)
PERIOD = 100e-6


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


class Comb(unittest.TestCase):
    def test_comb_is_one_on_the_lobes_and_zero_between(self):
        lobes = np.arange(1, 200) / PERIOD
        np.testing.assert_allclose(noise.comb(lobes, PERIOD, 1024), 1.0, rtol=1e-6)
        between = (np.arange(1, 200) + 0.5) / PERIOD
        np.testing.assert_allclose(noise.comb(between, PERIOD, 1024), 0.0, atol=1e-20)
        self.assertAlmostEqual(noise.comb(np.array([0.5 / PERIOD]), PERIOD, 1)[0], 1.0)

    def test_flat_density_gives_one_over_n(self):
        # The dense band and the band where the comb's mean stands in together give 1/N of a
        # flat density, less the main lobe's part below 1 / (N T).
        for count in (1, 2, 32, 1024):
            with self.subTest(count=count):
                variance = noise.comb_variances(np.ones_like, PERIOD, [count], 10e6)[count]
                flat = (10e6 - 1 / (count * PERIOD)) / count
                self.assertAlmostEqual(variance / flat, 1.0, delta=1e-3)

    def test_lobes_are_resolved(self):
        # 1 + cos(2 pi f T) peaks on every lobe, so the comb doubles it less 1/N. Integration
        # that took the comb's mean here would return half of that.
        for count in (1, 8, 1024):
            with self.subTest(count=count):
                variance = noise.comb_variances(lambda f: 1 + np.cos(2 * np.pi * f * PERIOD), PERIOD,
                                                [count], 50 / PERIOD, lowest=0.0)[count]
                expected = 50 / (count * PERIOD) * (2 - 1 / count)
                self.assertAlmostEqual(variance / expected, 1.0, delta=1e-6)

    def test_correlated_samples_match_the_lag_sum(self):
        # A Lorentzian density is exp(-|tau| / tau_c) in time, so the mean of N samples T apart has
        # the variance (1/N) sum over lags of (1 - |l|/N) exp(-|l| T / tau_c).
        correlation = PERIOD / 2
        density = lambda f: 4 * correlation / (1 + (2 * np.pi * f * correlation) ** 2)  # unit variance
        for count in (4, 32, 1024):
            with self.subTest(count=count):
                variance = noise.comb_variances(density, PERIOD, [count], 100e6, lowest=0.0)[count]
                lags = np.arange(-(count - 1), count)
                expected = np.sum((1 - abs(lags) / count) * np.exp(-abs(lags) * PERIOD / correlation)) / count
                self.assertAlmostEqual(variance / expected, 1.0, delta=1e-3)
                self.assertGreater(expected, 1.2 / count)

    def test_flicker_gains_less_than_root_n_and_depends_on_the_limit(self):
        # For A / f from 1 / (N T) the lag sum has a closed form in the cosine integral.
        highest = 10e6

        def expected(count, lowest):
            lags = np.arange(1, count)
            cosine = lambda x: sici(x)[1]
            steps = cosine(2 * np.pi * highest * lags * PERIOD) - cosine(2 * np.pi * lowest * lags * PERIOD)
            return (math.log(highest / lowest) + 2 * np.sum((1 - lags / count) * steps)) / count

        variances = noise.comb_variances(lambda f: 1 / f, PERIOD, [1, 16, 1024], highest)
        for count, variance in variances.items():
            with self.subTest(count=count):
                self.assertAlmostEqual(variance / expected(count, 1 / (count * PERIOD)), 1.0, delta=1e-3)
        self.assertLess(math.sqrt(variances[1] / variances[1024]), 0.5 * math.sqrt(1024))

        lower = noise.comb_variances(lambda f: 1 / f, PERIOD, [1024], highest, lowest=0.1 / (1024 * PERIOD))
        self.assertGreater(lower[1024] / variances[1024], 10)

    def test_interpolation_is_exact_for_a_power_law(self):
        frequency = np.logspace(0, 8, 161)
        at = noise.loglog(frequency, 3e-12 / frequency**1.7)
        grid = np.linspace(1, 1e8, 10001)
        np.testing.assert_allclose(at(grid), 3e-12 / grid**1.7, rtol=1e-9)
        with self.assertRaises(MeasurementError):
            at(np.array([0.5, 10.0]))
        with self.assertRaises(MeasurementError):
            at(np.array([10.0, 2e8]))


def averaged(power, half, full, point=POINT):
    comparator = {"half": (LOW, half), "full": (LOW, full)}
    one_pair = noise.figures(LOW, power, point, DELAYS, comparator)
    return one_pair | noise.averaged(LOW, power, point, DELAYS, comparator, one_pair["reading_sigma_lsb"])


def quiet():
    return {name: np.zeros_like(LOW) for name in noise.SPECTRA}


class Averaged(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # White threshold noise at the V_PTAT tap and a white comparator, equal at both taps
        power = quiet()
        power["vth_full"] = power["cross_full"] = np.full_like(LOW, 1e-16)
        white = np.full_like(LOW, 100e-9)
        cls.white = averaged(power, white, white)

    def test_white_noise_averages_as_one_over_n(self):
        first = self.white["averaged_k0_three_sigma_lsb"]
        for k in noise.PAIRS_LOG2:
            with self.subTest(k=k):
                ratio = self.white[f"averaged_k{k}_three_sigma_lsb"] * math.sqrt(2**k) / first
                self.assertAlmostEqual(ratio, 1.0, delta=0.01)
        self.assertEqual(self.white["averaged_three_sigma_lsb"], self.white["averaged_k10_three_sigma_lsb"])

    def test_one_pair_agrees_with_the_one_pair_figure(self):
        # White noise has next to nothing between 100 Hz and 1 / T_pair.
        ratio = self.white["averaged_k0_three_sigma_lsb"] / self.white["three_sigma_lsb"]
        self.assertAlmostEqual(ratio, 1.0, delta=0.01)

    def test_white_comparator_adds_both_crossings(self):
        # Fast noise does not cancel between the crossings, so 2 v(t1) - v(t2) has 4 + 1 times
        # the power of one crossing.
        white, silent = np.full_like(LOW, 100e-9), np.zeros_like(LOW)
        both = averaged(quiet(), white, white)["averaged_k0_three_sigma_lsb"]
        full = averaged(quiet(), silent, white)["averaged_k0_three_sigma_lsb"]
        self.assertAlmostEqual((both / full) ** 2, 5.0, delta=0.05)

    def test_slow_comparator_noise_is_one_device(self):
        # Below 1 / gap the comparator's noise is the same at both crossings, so d holds
        # 2 v - v = v. Independent crossings would give 5 times the power, and a wrong sign 9.
        slow, silent = np.sqrt(1e-10 / (1 + (LOW / 100) ** 2)), np.zeros_like(LOW)
        both = averaged(quiet(), slow, slow)["averaged_k10_three_sigma_lsb"]
        full = averaged(quiet(), silent, slow)["averaged_k10_three_sigma_lsb"]
        half = averaged(quiet(), slow, silent)["averaged_k10_three_sigma_lsb"]
        self.assertAlmostEqual((both / full) ** 2, 1.0, delta=0.05)
        self.assertAlmostEqual((half / full) ** 2, 4.0, delta=1e-3)

    def test_half_and_full_thresholds_in_both_orders(self):
        # The half crossing's comparator noise counts four times in power, whichever tap is louder.
        louder, softer = np.full_like(LOW, 100e-9), np.full_like(LOW, 50e-9)
        volts_per_count = 0.36 / COUNTS
        for half, full in ((louder, softer), (softer, louder)):
            with self.subTest(half=half[0]):
                result = averaged(quiet(), half, full)
                # sinc^2 over the 150 ns delay, from 1 / T_pair to the top of the runs
                window = 1 / (2 * 150e-9) - 1 / PAIR - 1 / (2 * math.pi**2 * 150e-9**2 * LOW[-1])
                expected = 3 * math.sqrt((4 * half[0] ** 2 + full[0] ** 2) * window) / volts_per_count
                self.assertAlmostEqual(result["averaged_k0_three_sigma_lsb"] / expected, 1.0, delta=0.01)

    def test_one_pair_figures_keep_their_band(self):
        # Comparator noise below 100 Hz leaves the one-pair figures at zero and enters the average.
        slow = np.where(LOW < 50, 1e-6, 0.0)
        result = averaged(quiet(), slow, slow)
        self.assertEqual(result["comparator_sigma_lsb"], 0.0)
        self.assertGreater(result["averaged_k10_three_sigma_lsb"], 1e-3)

    def test_timing_of_pairs_and_readings(self):
        self.assertAlmostEqual(self.white["pair_us"], 1e6 * PAIR, places=6)
        self.assertAlmostEqual(self.white["reading_us"], 1e6 * READING, places=6)
        for k in noise.PAIRS_LOG2:
            self.assertAlmostEqual(self.white[f"ready_k{k}_ms"], 1e3 * (2**k + 1) * PAIR, places=9)

    def test_reading_in_degrees(self):
        per_count = (27 + 344) / COUNTS
        self.assertAlmostEqual(self.white["degrees_per_count"], per_count, places=12)
        self.assertAlmostEqual(self.white["reading_sigma_c"], self.white["reading_sigma_lsb"] * per_count, places=12)
        first = self.white["reading_m0_sigma_c"]
        self.assertAlmostEqual(first / self.white["reading_sigma_c"], 1.0, delta=0.01)
        for m in noise.READINGS_LOG2:
            with self.subTest(m=m):
                self.assertAlmostEqual(self.white[f"reading_m{m}_sigma_c"] * math.sqrt(2**m) / first, 1.0, delta=0.01)

    def test_hotter_corner_has_more_degrees_per_count(self):
        hot = noise.degrees_per_count(POINT | {"celsius": 120.0})
        self.assertAlmostEqual(hot / noise.degrees_per_count(POINT), (120 + 344) / (27 + 344), places=12)

    def test_step_is_the_larger_of_noise_and_quantisation(self):
        per_count = 0.4
        self.assertEqual(noise.resolved_step(0.3, per_count, 0), 0.3)
        self.assertEqual(noise.resolved_step(0.1, per_count, 0), 0.2)
        self.assertEqual(noise.resolved_step(0.01, per_count, 4), 0.2 / 16)
        self.assertEqual(noise.resolved_step(0.02, per_count, 4), 0.02)

    def test_zero_code_lies_on_the_typical_line(self):
        celsius = np.linspace(-40, 120, 161)
        slope, zero = np.polyfit(transfer.code_of(celsius), celsius, 1)
        self.assertLess(abs(zero - noise.ZERO_CODE_C), 1.0)

    def test_runs_that_stop_short_fail(self):
        white = np.full_like(LOW, 100e-9)
        comparator = {"half": (LOW, white), "full": (LOW, white)}
        start = np.searchsorted(LOW, 20.0)
        short = {name: value[start:] for name, value in quiet().items()}
        clipped = {tap: (LOW[start:], white[start:]) for tap in comparator}
        with self.assertRaises(MeasurementError):
            noise.averaged(LOW[start:], short, POINT, DELAYS, clipped, 1.0)
        with self.assertRaises(MeasurementError):
            noise.averaged(LOW, quiet(), POINT, DELAYS, {"half": comparator["half"], "full": clipped["full"]}, 1.0)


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

    def test_complete_run_gives_every_figure(self):
        run = noise.load(self.folder())
        one_pair = noise.figures(*run)
        result = noise.averaged(*run, one_pair["reading_sigma_lsb"])
        names = {"averaged_three_sigma_lsb", "pair_us", "reading_us", "degrees_per_count", "reading_sigma_c"}
        names |= {f"averaged_k{k}_three_sigma_lsb" for k in range(11)} | {f"ready_k{k}_ms" for k in range(11)}
        names |= {f"reading_m{m}_{kind}_c" for m in range(5) for kind in ("sigma", "step")}
        self.assertEqual(set(result), names)
        self.assertTrue(all(math.isfinite(value) and value > 0 for value in result.values()))

    def test_runs_from_100_hz_fail(self):
        folder = self.folder()
        for name in noise.SPECTRA.values():
            shutil.copy(CASES / "spectrum_from_100hz.txt", folder / name)
        for name in noise.COMPARATOR.values():
            shutil.copy(CASES / "comparator_from_100hz.txt", folder / name)
        run = noise.load(folder)
        with self.assertRaises(MeasurementError):
            noise.averaged(*run, noise.figures(*run)["reading_sigma_lsb"])

    def test_missing_files_fail(self):
        for name in ("noise_op.txt", "noise_cap.txt", "noise_taps.txt", "noise_comparator_half.txt",
                     "noise_delay_full.txt"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                noise.load(self.folder(name))

    def test_garbled_inputs_fail(self):
        for target, case in (("noise_op.txt", "op_garbled.txt"), ("noise_op.txt", "op_dead.txt"),
                             ("noise_op.txt", "op_no_celsius.txt"), ("noise_op.txt", "op_celsius_garbled.txt"),
                             ("noise_iref.txt", "spectrum_garbled.txt"), ("noise_iref.txt", "spectrum_low.txt"),
                             ("noise_taps.txt", "spectrum_other_grid.txt"),
                             ("noise_delay_half.txt", "delay_high_before.txt"),
                             ("noise_delay_full.txt", "delay_negative.txt")):
            with self.subTest(case=case), self.assertRaises(MeasurementError):
                noise.load(self.folder(replace=(target, case)))


if __name__ == "__main__":
    unittest.main()

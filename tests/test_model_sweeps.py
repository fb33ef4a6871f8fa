import csv
import math
import tempfile
import pathlib
import unittest

import numpy as np

from ladrem import model_run, sweeps
from ladrem.waveforms import MeasurementError


def conversion(calibrated_at, temperature, code, crossing, offset=4.5, flags=(1, 0, 0), analog=None):
    """A conversion whose pulses give the analog error asked for, or the code's error."""
    ready, overrange, cal_error = flags
    analog = code - crossing if analog is None else analog
    half, full = 400.0, 800.0 - offset
    return {"run": 0.0, "calibrated_at": calibrated_at, "temperature": temperature, "code": code, "offset": offset,
            "crossing": crossing, "half_width": half, "full_width": full, "width": crossing + analog + offset,
            "ready": ready, "overrange": overrange, "cal_error": cal_error, "reading": 16 * temperature + 3}


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        low = [conversion(27, -40, 760.0, 761.5), conversion(27, 120, 1000.0, 999.2)]
        self.assertEqual(sweeps.worst(low)["temperature"], -40)
        self.assertEqual(sweeps.worst(low[::-1])["temperature"], -40)
        high = [conversion(27, -40, 760.0, 759.5), conversion(27, 120, 1001.0, 999.2)]
        self.assertEqual(sweeps.worst(high)["temperature"], 120)
        self.assertEqual(sweeps.worst(high[::-1])["temperature"], 120)

    def test_sweep_keeps_the_sign(self):
        found = sweeps.sweep_figures([conversion(27, -40, 760.0, 761.5, analog=-0.3),
                                      conversion(27, 27, 900.0, 900.25, analog=0.6)])
        self.assertAlmostEqual(found["worst_error_lsb"], -1.5)
        self.assertAlmostEqual(found["error_span_lsb"], 1.25)
        self.assertAlmostEqual(found["worst_analog_error_lsb"], 0.6)
        self.assertEqual(found["worst_analog_at_c"], 27)

    def test_nothing_to_judge_fails(self):
        with self.assertRaises(MeasurementError):
            sweeps.worst([])

    def test_flags_fail(self):
        for flags in ((0, 0, 0), (1, 1, 0), (1, 0, 1)):
            with self.assertRaises(MeasurementError):
                model_run.check_flags([conversion(27, 27, 900.0, 900.0, flags=flags)])


class Record(unittest.TestCase):
    def record(self):
        conversions = []
        for calibrated_at, offset in ((-40.0, 4.0), (27.0, 4.5), (120.0, 5.5)):
            for temperature in (-40.0, 0.0, 27.0, 120.0):
                # A later offset gives a lower code, by the offset's change from 27 C.
                error = 4.5 - offset + (0.8 if temperature == 0.0 else 0.0)
                conversions.append(conversion(calibrated_at, temperature, 900.0 + error, 900.0, offset=offset))
        return conversions

    def test_budget_and_three_points(self):
        found = sweeps.record_figures(self.record())
        self.assertAlmostEqual(found["drift_budget_lsb"], 1.3)
        self.assertEqual((found["drift_budget_calibrated_at_c"], found["drift_budget_converted_at_c"]), (-40.0, 0.0))
        self.assertAlmostEqual(found["three_point_lsb"], -1.0)
        self.assertEqual(found["three_point_calibrated_at_c"], 120.0)
        self.assertEqual(found["offset_at_minus40_counts"], 4.0)
        self.assertAlmostEqual(found["drift_budget_analog_lsb"], 1.3)

    def test_analog_budget_apart_from_the_code(self):
        conversions = self.record()
        conversions[1] = conversion(-40.0, 0.0, 901.3, 900.0, offset=4.0, analog=-0.9)
        conversions[4] = conversion(27.0, -40.0, 900.0, 900.0, offset=4.5, analog=1.1)
        found = sweeps.record_figures(conversions)
        self.assertAlmostEqual(found["drift_budget_lsb"], 1.3)
        self.assertAlmostEqual(found["drift_budget_analog_lsb"], 1.1)
        self.assertEqual(found["drift_budget_analog_calibrated_at_c"], 27.0)
        self.assertAlmostEqual(found["three_point_analog_lsb"], 1.1)

    def test_calibration_with_two_offsets_fails(self):
        conversions = self.record()
        conversions[0]["offset"] = 9.0
        with self.assertRaises(MeasurementError):
            sweeps.record_figures(conversions)


class Noise(unittest.TestCase):
    def test_sigma_of_one_conversion(self):
        # 3.84 LSB three sigma of d = 2 N_half - N_full is 0.572 LSB a conversion, 28.6 ns
        self.assertAlmostEqual(sweeps.noise_sigma_s("tt") * 1e9, 3.84 / 3 / math.sqrt(5) * 50, places=9)
        self.assertAlmostEqual(sweeps.noise_sigma_s("tt") * 1e9, 28.62, places=2)

    def test_unknown_corner_fails(self):
        with self.assertRaises(MeasurementError):
            sweeps.noise_sigma_s("typical")

    def test_fixed_seed_repeats(self):
        first, again = sweeps.noise_values(1000, 30e-9, 1), sweeps.noise_values(1000, 30e-9, 1)
        self.assertTrue(np.array_equal(first, again))
        self.assertAlmostEqual(float(np.std(first)) / 30e-9, 1.0, delta=0.1)

    def test_spread_of_codes(self):
        codes = [900.0, 901.0] * 20
        found = sweeps.noise_figures([conversion(27, 27, code, 900.5, offset=code - 896) for code in codes], 25e-9)
        self.assertAlmostEqual(found["code_sigma_lsb"], float(np.std(codes, ddof=1)))
        self.assertAlmostEqual(found["offset_three_sigma_lsb"], 3 * float(np.std(codes, ddof=1)))
        self.assertAlmostEqual(found["crossing_sigma_lsb"], 0.5)
        self.assertAlmostEqual(found["mean_error_lsb"], 0.0)

    def test_too_few_fails(self):
        with self.assertRaises(MeasurementError):
            sweeps.noise_figures([conversion(27, 27, 900.0, 900.0)] * 5, 25e-9)


class Table(unittest.TestCase):
    def test_first_line_says_generated(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "table.csv"
            sweeps.write_table(path, "slow", "python3 -m ladrem.sweeps sweep", [conversion(27, -40, 760.0, 761.25)],
                               (-120, 7))
            lines = path.read_text().splitlines()
            self.assertTrue(lines[0].startswith("# generated by python3 -m ladrem.sweeps sweep"))
            rows = list(csv.DictReader(lines[1:]))
            self.assertEqual(rows[0]["corner"], "slow")
            self.assertEqual(float(rows[0]["error_lsb"]), -1.25)
            self.assertEqual(float(rows[0]["analog_error_lsb"]), -1.25)
            self.assertEqual((rows[0]["gain_word"], rows[0]["offset_word"]), ("-120", "7"))
            self.assertEqual(float(rows[0]["reading_c"]), -40 + 3 / 16)

    def test_mode_must_be_named(self):
        with self.assertRaises(MeasurementError):
            sweeps.main(["everything"])


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import pathlib
import unittest

import numpy as np

from ladrem import mismatch
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "mismatch"
TEMPERATURE = np.arange(-40.0, 121.0, 5.0)


class Reading(unittest.TestCase):
    def test_shift_reads_as_known_temperature(self):
        ratio = 1.8e6 * (1 + 2e-3 * (TEMPERATURE - 27))
        self.assertAlmostEqual(mismatch.reading(TEMPERATURE, ratio, 1.8e6 * 1.01), 32.0, places=9)
        self.assertAlmostEqual(mismatch.reading(TEMPERATURE, ratio, 1.8e6 * 0.99), 22.0, places=9)
        self.assertAlmostEqual(mismatch.reading(TEMPERATURE, ratio, 1.8e6), 27.0, places=9)

    def test_falling_ratio(self):
        ratio = 1.8e6 * (1 - 2e-3 * (TEMPERATURE - 27))
        self.assertAlmostEqual(mismatch.reading(TEMPERATURE, ratio, 1.8e6 * 1.01), 22.0, places=9)

    def test_curved_ratio_between_points(self):
        ratio = 1.8e6 * (1 + 2e-3 * TEMPERATURE + 4e-6 * TEMPERATURE**2)
        sample = 1.8e6 * (1 + 2e-3 * 61 + 4e-6 * 61**2)
        self.assertAlmostEqual(mismatch.reading(TEMPERATURE, ratio, sample), 61.0, delta=0.01)

    def test_outside_the_sweep_fails(self):
        ratio = 1.8e6 * (1 + 2e-3 * (TEMPERATURE - 27))
        for sample in (ratio[0] * 0.999, ratio[-1] * 1.001):
            with self.subTest(sample=sample), self.assertRaises(MeasurementError):
                mismatch.reading(TEMPERATURE, ratio, sample)

    def test_folded_ratio_fails(self):
        ratio = 1.8e6 * (1 + 1e-5 * (TEMPERATURE - 40) ** 2)
        with self.assertRaises(MeasurementError):
            mismatch.reading(TEMPERATURE, ratio, 1.8e6 * 1.01)


class Files(unittest.TestCase):
    def test_high_and_low_samples(self):
        high = mismatch.figures(CASES / "high.txt")
        self.assertAlmostEqual(high["reading_c"], 32.0, places=6)
        self.assertAlmostEqual(high["ratio_shift_pct"], 1.0, places=6)
        low = mismatch.figures(CASES / "low.txt")
        self.assertAlmostEqual(low["reading_c"], 17.0, places=6)
        self.assertAlmostEqual(low["ratio_shift_pct"], -2.0, places=6)

    def test_main_prints_the_reading(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(mismatch.main([str(CASES / "high.txt")]), 0)
        self.assertIn("reading_c = 32\n", output.getvalue())

    def test_bad_inputs_fail(self):
        for name in ("outside.txt", "dead_sample.txt", "no_sample.txt", "garbled.txt", "absent.txt"):
            with self.subTest(name=name):
                with self.assertRaises(MeasurementError):
                    mismatch.figures(CASES / name)
                with contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(mismatch.main([str(CASES / name)]), 1)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import pathlib
import unittest

import numpy as np

from ladrem import linearity
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "linearity"
TEMPERATURE = np.arange(-40.0, 121.0, 5.0)


def ratio_with_error(error_c, slope=2e-3):
    """A width ratio whose distance from the 0 and 100 C line is error_c, in C."""
    return 1.8e6 * (1 + slope * (TEMPERATURE + error_c))


class FitErrors(unittest.TestCase):
    def test_parabola_is_read_in_degrees(self):
        error_c = 1e-4 * TEMPERATURE * (TEMPERATURE - 100)
        found = linearity.fit_errors(TEMPERATURE, ratio_with_error(error_c))
        np.testing.assert_allclose(found, error_c, atol=1e-9)
        self.assertAlmostEqual(found[0], 0.56, places=9)  # above the line at -40 C
        self.assertAlmostEqual(found[list(TEMPERATURE).index(50.0)], -0.25, places=9)

    def test_falling_ratio_keeps_the_sign(self):
        error_c = 1e-4 * TEMPERATURE * (TEMPERATURE - 100)
        found = linearity.fit_errors(TEMPERATURE, ratio_with_error(error_c, slope=-2e-3))
        np.testing.assert_allclose(found, error_c, atol=1e-9)

    def test_flat_ratio_fails(self):
        with self.assertRaises(MeasurementError):
            linearity.fit_errors(TEMPERATURE, np.full_like(TEMPERATURE, 1.8e6))


class Worst(unittest.TestCase):
    def test_worst_at_the_cold_end(self):
        error_c = 2e-4 * TEMPERATURE * (TEMPERATURE - 100)  # 1.12 C at -40, 0.48 C at 120
        worst, where = linearity.nonlinearity(TEMPERATURE, ratio_with_error(error_c))
        self.assertAlmostEqual(worst, 1.12, places=9)
        self.assertEqual(where, -40.0)

    def test_worst_at_the_hot_end(self):
        error_c = -5e-6 * TEMPERATURE * (TEMPERATURE - 100) * (TEMPERATURE + 40)  # -1.92 C at 120
        worst, where = linearity.nonlinearity(TEMPERATURE, ratio_with_error(error_c))
        self.assertAlmostEqual(worst, 1.92, places=9)
        self.assertEqual(where, 120.0)


class Files(unittest.TestCase):
    def test_sweep_file(self):
        figures = linearity.figures(CASES / "sweep.txt")
        self.assertAlmostEqual(figures["nonlinearity_c"], 0.56, places=6)
        self.assertEqual(figures["nonlinearity_at_c"], -40.0)
        self.assertAlmostEqual(figures["vptat_hot_v"], 0.50056345152, places=9)

    def test_main_prints_the_figures(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(linearity.main([str(CASES / "sweep.txt")]), 0)
        self.assertIn("nonlinearity_c = 0.56\n", output.getvalue())
        self.assertIn("vptat_hot_v = 0.500563\n", output.getvalue())

    def test_bad_inputs_fail(self):
        names = ["dead.txt", "garbled.txt", "absent.txt", "no_cold.txt", "no_zero.txt", "no_hundred.txt", "no_hot.txt"]
        for name in names:
            with self.subTest(name=name):
                with self.assertRaises(MeasurementError):
                    linearity.figures(CASES / name)
                with contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(linearity.main([str(CASES / name)]), 1)


if __name__ == "__main__":
    unittest.main()

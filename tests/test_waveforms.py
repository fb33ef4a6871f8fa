import pathlib
import unittest

import numpy as np

from ladrem import waveforms
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "waveforms"


class Crossings(unittest.TestCase):
    def setUp(self):
        self.time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        self.value = np.array([0.0, 1.0, 0.0, 2.0, 0.0])

    def test_rising_and_falling_are_told_apart(self):
        np.testing.assert_allclose(waveforms.crossings(self.time, self.value, 0.5, "rise"), [0.5, 2.25])
        np.testing.assert_allclose(waveforms.crossings(self.time, self.value, 0.5, "fall"), [1.5, 3.75])

    def test_window(self):
        self.assertAlmostEqual(waveforms.first_crossing(self.time, self.value, 0.5, "rise", after=1.0), 2.25)
        with self.assertRaises(MeasurementError):
            waveforms.first_crossing(self.time, self.value, 0.5, "rise", after=3.0)

    def test_unknown_edge_is_refused(self):
        with self.assertRaises(ValueError):
            waveforms.crossings(self.time, self.value, 0.5, "both")

    def test_mean_between(self):
        time = np.linspace(0, 10, 11)
        self.assertAlmostEqual(waveforms.mean_between(time, 2 * time, 2.0, 4.0), 6.0)
        with self.assertRaises(MeasurementError):
            waveforms.mean_between(time, time, 5.0, 12.0)

    def test_value_outside_record_fails(self):
        with self.assertRaises(MeasurementError):
            waveforms.value_at(self.time, self.value, 5.0)


class Reading(unittest.TestCase):
    def test_columns_by_name(self):
        columns = waveforms.read(CASES / "good.txt", ["v(a)", "i(vdd)"])
        np.testing.assert_allclose(columns["scale"], [0.0, 1e-6, 2e-6])
        np.testing.assert_allclose(columns["i(vdd)"], [-1e-6, -2e-6, -3e-6])

    def test_bad_files_fail(self):
        for name in ("absent.txt", "short_row.txt", "backwards.txt", "not_finite.txt"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                waveforms.read(CASES / name, ["v(a)"])
        with self.assertRaises(MeasurementError):
            waveforms.read(CASES / "good.txt", ["v(b)"])

    def test_report_refuses_nan(self):
        with self.assertRaises(MeasurementError):
            waveforms.report({"figure": float("nan")})


if __name__ == "__main__":
    unittest.main()

import pathlib
import unittest

import numpy as np

from ladrem import datasheet, transfer
from ladrem.waveforms import MeasurementError

RUNS = pathlib.Path(__file__).parent.parent / "runs"


class Line(unittest.TestCase):
    def test_known_line(self):
        temperature = np.arange(-40.0, 121.0, 1.0)
        code = 800.0 + 2.5 * temperature + 1e-4 * (temperature - 50) ** 2
        at_0, per_c = transfer.line(temperature, code)
        self.assertAlmostEqual(at_0, 800.25, places=9)
        self.assertAlmostEqual(per_c, 2.5, places=9)

    def test_bad_sweeps_fail(self):
        temperature = np.arange(-40.0, 121.0, 5.0)
        cases = {
            "short": (temperature[temperature < 90], 800 + 2.5 * temperature[temperature < 90]),
            "falling code": (temperature, 800 - 2.5 * temperature),
            "unsorted": (temperature[::-1], 800 + 2.5 * temperature[::-1]),
        }
        for name, (sweep, code) in cases.items():
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                transfer.line(sweep, code)


class Temperature(unittest.TestCase):
    def test_known_codes(self):
        codes = transfer.CODE_AT_0C + transfer.COUNTS_PER_C * np.array([-40.0, 0.0, 27.0, 120.0])
        np.testing.assert_allclose(transfer.temperature(codes), [-40.0, 0.0, 27.0, 120.0], atol=1e-9)

    def test_constants_follow_the_typical_sweep(self):
        rows = sorted((row for row in datasheet.read_table(RUNS / "model_sweep_tt.csv") if row["calibrated_at_c"] == 27),
                      key=lambda row: row["temperature_c"])
        at_0, per_c = transfer.line([row["temperature_c"] for row in rows], [row["crossing_counts"] for row in rows])
        self.assertAlmostEqual(transfer.CODE_AT_0C, at_0, delta=0.01)
        self.assertAlmostEqual(transfer.COUNTS_PER_C, per_c, delta=1e-4)


if __name__ == "__main__":
    unittest.main()

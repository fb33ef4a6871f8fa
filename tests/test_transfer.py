import pathlib
import re
import unittest

import numpy as np

from ladrem import datasheet, transfer, trim
from ladrem.waveforms import MeasurementError

ROOT = pathlib.Path(__file__).parent.parent
RUNS = ROOT / "runs"


def x_of(counts):
    return int(round(counts * 2**transfer.CODE_FRACTION))


class Curve(unittest.TestCase):
    def test_fit_of_a_known_curve(self):
        counts = np.linspace(700.0, 1200.0, 161)
        temperature = -360.0 + 0.45 * counts - 2e-5 * counts**2 + 0.3 * ((counts - 950) / 250) ** 3
        (a0, a1, a2), residue = transfer.fit(temperature, counts)
        self.assertAlmostEqual(a2, -2e-5, delta=1e-6)
        self.assertAlmostEqual(residue, 0.3 * 0.384, delta=0.02)

    def test_bad_sweeps_fail(self):
        temperature = np.arange(-40.0, 121.0, 5.0)
        cases = {
            "short": (temperature[temperature < 90], 800 + 2.5 * temperature[temperature < 90]),
            "falling code": (temperature, 800 - 2.5 * temperature),
        }
        for name, (sweep, counts) in cases.items():
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                transfer.fit(sweep, counts)

    def test_code_of_inverts_the_curve(self):
        celsius = np.array([-40.0, 0.0, 27.0, 120.0])
        np.testing.assert_allclose(transfer.temperature(transfer.code_of(celsius)), celsius, atol=1e-9)

    def test_constants_follow_the_typical_sweep(self):
        columns = ("calibrated_at_c", "temperature_c", "crossing_counts")
        rows = sorted((row for row in datasheet.read_table(RUNS / "model_sweep_tt.csv", columns)
                       if row["calibrated_at_c"] == 27), key=lambda row: row["temperature_c"])
        (a0, a1, a2), _ = transfer.fit([row["temperature_c"] for row in rows], [row["crossing_counts"] for row in rows])
        counts = np.linspace(700, 1300, 7)
        np.testing.assert_allclose(transfer.temperature(counts), np.polyval((a2, a1, a0), counts), atol=0.01)


class FixedPoint(unittest.TestCase):
    def test_untrimmed_reading_follows_the_curve(self):
        for celsius in (-40.0, 27.0, 120.0):
            x = x_of(float(transfer.code_of(celsius)))
            self.assertAlmostEqual(transfer.temperature16(x) / 16, celsius, delta=1 / 32)

    def test_gain_scales_the_code_and_offset_adds(self):
        code = float(transfer.code_of(27.0))
        gain = round(0.25 * 2**16)
        self.assertAlmostEqual(transfer.temperature16(x_of(code), gain) / 16,
                               float(transfer.temperature(code, 1.25)), delta=1 / 16)
        self.assertEqual(transfer.temperature16(x_of(code), 0, -48), transfer.temperature16(x_of(code)) - 48)

    def test_saturates_at_the_words_ends(self):
        self.assertEqual(transfer.temperature16(transfer.CODE_LIMIT, transfer.WORD_MAX, transfer.WORD_MAX), 32767)
        self.assertEqual(transfer.temperature16(0, 0, transfer.WORD_MIN), -32768)

    def test_bad_words_and_codes_fail(self):
        for gain, offset, x in ((1 << 15, 0, 0), (0, -(1 << 15) - 1, 0), (0.5, 0, 0), (0, 0, -1),
                                (0, 0, transfer.CODE_LIMIT + 1)):
            with self.subTest(gain=gain, offset=offset, x=x), self.assertRaises(MeasurementError):
                transfer.temperature16(x, gain, offset)

    def test_code_x_averages_and_clips(self):
        # Four readings of 1700.5 counts less eight offsets of 10.5 counts
        x, clipped = transfer.code_x(4 * 3401, 2, 8 * 21, 3)
        self.assertEqual((x, clipped), (x_of(1690.0), False))
        self.assertEqual(transfer.code_x(100, 0, 200, 0), (0, True))
        self.assertEqual(transfer.code_x(8191, 0, -2, 0), (transfer.CODE_LIMIT, True))
        with self.assertRaises(MeasurementError):
            transfer.code_x(0, 5, 0, 0)

    def test_generated_include_is_current(self):
        self.assertEqual((ROOT / "rtl" / "ladrem_transfer.svh").read_text(), transfer.svh_text())

    def test_logic_bench_holds_the_real_curve_and_pivot(self):
        # The logic bench checks the output against its own copy of the real-valued curve.
        text = (ROOT / "tb" / "logic_tb.sv").read_text()
        found = dict(re.findall(r"localparam real (CURVE_A0|CURVE_A1|CURVE_A2|PIVOT_C)\s*=\s*([-\d.e+]+);", text))
        self.assertEqual({name: float(value) for name, value in found.items()},
                         {"CURVE_A0": transfer.A0, "CURVE_A1": transfer.A1, "CURVE_A2": transfer.A2,
                          "PIVOT_C": trim.PIVOT_C})


class Trim(unittest.TestCase):
    def part(self, scale, shift_c=0.0):
        """Readings of a part whose code is the typical code over scale, moved by shift_c."""
        return lambda celsius, gain=0, offset=0: transfer.temperature16(
            x_of(float(transfer.code_of(celsius + shift_c)) / scale), gain, offset)

    def test_one_point_holds_the_trim_point_and_the_pivot(self):
        for scale in (0.8, 1.25):
            read = self.part(scale)
            gain, offset = trim.one_point(read(27.0), 27.0)
            self.assertAlmostEqual(read(27.0, gain, offset) / 16, 27.0, delta=1 / 16)
            # The code that read the pivot before the trim still reads it.
            pivot = x_of(float(transfer.code_of(trim.PIVOT_C)))
            self.assertAlmostEqual(transfer.temperature16(pivot, gain, offset) / 16, trim.PIVOT_C, delta=1 / 16)

    def test_one_point_sign(self):
        # A part that reads high gets a negative gain word, one that reads low a positive one.
        self.assertLess(trim.one_point(self.part(0.9)(27.0), 27.0)[0], 0)
        self.assertGreater(trim.one_point(self.part(1.1)(27.0), 27.0)[0], 0)

    def test_two_point_removes_gain_and_offset(self):
        read = self.part(0.85, shift_c=3.0)
        gain, offset = trim.two_point((100.0, read(100.0)), (0.0, read(0.0)))
        for celsius in (-40.0, 0.0, 50.0, 100.0, 120.0):
            self.assertAlmostEqual(read(celsius, gain, offset) / 16, celsius, delta=0.15)

    def test_bad_readings_fail(self):
        cases = {
            "outside the range": lambda: trim.one_point(432, 150.0),
            "not a word": lambda: trim.one_point(1 << 16, 27.0),
            "points too close": lambda: trim.two_point((20.0, 320), (30.0, 480)),
            "points in the wrong order": lambda: trim.two_point((0.0, 1600), (100.0, 0)),
            "far outside the gain range": lambda: trim.one_point(-5000, 27.0),
        }
        for name, case in cases.items():
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                case()


if __name__ == "__main__":
    unittest.main()

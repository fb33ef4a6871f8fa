import pathlib
import tempfile
import unittest

from ladrem import model, trim, trim_points
from ladrem.waveforms import MeasurementError


class Figures(unittest.TestCase):
    def test_errors_and_the_worst_in_both_orders(self):
        readings = {27: 16 * 28, -40: 16 * -40 + 5, 120: 16 * 120 - 12}
        found = trim_points.figures(readings, 100, -3)
        self.assertEqual(found["untrimmed_error_c"], 1.0)
        self.assertEqual(found["error_cold_c"], 5 / 16)
        self.assertEqual(found["error_hot_c"], -12 / 16)
        self.assertEqual(found["error_c"], -12 / 16)
        readings = {27: 16 * 27, -40: 16 * -40 - 12, 120: 16 * 120 + 5}
        self.assertEqual(trim_points.figures(readings, 0, 0)["error_c"], -12 / 16)

    def test_header_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            setup = {"folder": pathlib.Path(folder), "header": str(header)}
            header.write_text(".option seed=1\n.temp 27\n.param vdd=1.8\n")
            self.assertIn(".temp -40\n", trim_points.header_at(setup, -40).read_text())
            for text in (".option seed=1\n", ".temp 27\n.temp 30\n"):
                header.write_text(text)
                with self.subTest(text=text), self.assertRaises(MeasurementError):
                    trim_points.header_at(setup, -40)


class ModelSweep(unittest.TestCase):
    def test_worst_reading_in_both_orders(self):
        cold = {"reading": 16 * -40 + 8, "temperature": -40.0}
        hot = {"reading": 16 * 120 - 20, "temperature": 120.0}
        self.assertEqual(model.worst_reading([cold, hot]), (-1.25, 120.0))
        self.assertEqual(model.worst_reading([hot, cold]), (-1.25, 120.0))
        with self.assertRaises(MeasurementError):
            model.worst_reading([])


class Command(unittest.TestCase):
    def test_one_and_two_point_words(self):
        self.assertEqual(trim.one_point(432, 27.0), (0, 0))
        with self.assertRaises(MeasurementError):
            trim.main(["one-point", "27", "43.5"])
        with self.assertRaises(MeasurementError):
            trim.main(["three-point", "27", "432"])
        with self.assertRaises(MeasurementError):
            trim.main(["runs", "nowhere", "tt", "1.8", "27"])


if __name__ == "__main__":
    unittest.main()

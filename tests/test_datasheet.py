import pathlib
import shutil
import tempfile
import unittest

from ladrem import datasheet
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


class Table(unittest.TestCase):
    def test_rows_and_numbers(self):
        rows = datasheet.read_table(CASES / "datasheet" / "sweep.csv")
        self.assertEqual(len(rows), 3)
        self.assertEqual(rows[0]["corner"], "tt")
        self.assertEqual(rows[1]["temperature_c"], 120.0)
        self.assertEqual(rows[2]["calibrated_at_c"], -40.0)
        self.assertAlmostEqual(rows[2]["error_lsb"], -1.2)
        self.assertAlmostEqual(rows[1]["reading_c"], 120.125)

    def test_bad_tables_fail(self):
        for name in ("no_error.csv", "garbled.csv", "absent.csv"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                datasheet.read_table(CASES / "datasheet" / name)


class Readings(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def sample(self, number, case):
        run = self.folder / f"tt_sample_{number}"
        run.mkdir()
        shutil.copy(CASES / "mismatch" / case, run / "mismatch.txt")

    def test_samples_in_numeric_order(self):
        self.sample(10, "low.txt")
        self.sample(2, "high.txt")
        readings = datasheet.mismatch_readings(self.folder)
        self.assertEqual(list(readings), [2, 10])
        self.assertAlmostEqual(readings[2], 32.0, places=6)
        self.assertAlmostEqual(readings[10], 17.0, places=6)

    def test_empty_run_fails(self):
        with self.assertRaises(MeasurementError):
            datasheet.mismatch_readings(self.folder)

    def test_garbled_sample_fails(self):
        self.sample(1, "high.txt")
        self.sample(2, "garbled.txt")
        with self.assertRaises(MeasurementError):
            datasheet.mismatch_readings(self.folder)

    def test_record_reads_back(self):
        self.sample(3, "high.txt")
        self.sample(4, "low.txt")
        record = self.folder / "readings.csv"
        datasheet.write_readings(datasheet.mismatch_readings(self.folder), record)
        rows = datasheet.read_table(record, ("sample", "reading_c"))
        self.assertEqual([row["sample"] for row in rows], [3.0, 4.0])
        self.assertAlmostEqual(rows[1]["reading_c"], 17.0, places=3)


class TrimmedErrors(unittest.TestCase):
    def test_samples_and_record(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for number in (7, 1):
            run = folder / f"tt_sample_{number}"
            run.mkdir()
            shutil.copy(CASES / "trim_mismatch" / "sample.txt", run / "trim_mismatch.txt")
        errors = datasheet.trimmed_errors(folder)
        self.assertEqual(list(errors), [1, 7])
        self.assertEqual(errors[1], (0.125, -0.25))
        record = folder / "errors.csv"
        datasheet.write_trimmed_errors(errors, record)
        rows = datasheet.read_table(record, datasheet.TRIM_COLUMNS)
        self.assertEqual(rows[1]["error_hot_c"], -0.25)
        (folder / "tt_sample_7" / "trim_mismatch.txt").write_text("sample -40 0.29\n")
        with self.assertRaises(MeasurementError):
            datasheet.trimmed_errors(folder)


if __name__ == "__main__":
    unittest.main()

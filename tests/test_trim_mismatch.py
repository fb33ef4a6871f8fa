import pathlib
import tempfile
import unittest

from ladrem import transfer, trim, trim_mismatch
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "trim_mismatch"
NOMINAL = {-40: (0.290687, 2.02658e-07), 27: (0.36789, 2.10712e-07), 120: (0.482703, 2.20568e-07)}


def write(folder, sample_ratio, lines=None):
    """A bench output whose sample ratio at each temperature is the nominal ratio times sample_ratio(T)."""
    if lines is None:
        lines = []
        for devices in ("sample", "nominal"):
            for celsius, (vptat, iref) in NOMINAL.items():
                factor = sample_ratio(celsius) if devices == "sample" else 1.0
                lines.append(f"{devices} {celsius} {vptat * factor} {iref}")
    path = pathlib.Path(folder) / trim_mismatch.FILE
    path.write_text("\n".join(lines) + "\n")
    return path


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_gain_shift_is_trimmed_away(self):
        found = trim_mismatch.figures(write(self.folder.name, lambda celsius: 1.02))
        self.assertLess(found["gain_word"], 0)
        for name in ("error_cold_c", "error_hot_c"):
            self.assertLess(abs(found[name]), 0.2, name)

    def test_offset_shift_leaves_its_share_beyond_the_pivot(self):
        # A sample that reads 2 C high everywhere keeps 2 C times the distance from the trim
        # point over the distance from the pivot, with the sign that turns the line.
        shift = 2.0
        found = trim_mismatch.figures(write(self.folder.name, lambda celsius: float(
            transfer.code_of(celsius + shift) / transfer.code_of(celsius))))
        self.assertAlmostEqual(found["untrimmed_error_c"], shift, delta=0.1)
        span = 27 - trim.PIVOT_C
        self.assertAlmostEqual(found["error_hot_c"], -shift * 93 / span, delta=0.1)
        self.assertAlmostEqual(found["error_cold_c"], shift * 67 / span, delta=0.1)
        found = trim_mismatch.figures(write(self.folder.name, lambda celsius: float(
            transfer.code_of(celsius - shift) / transfer.code_of(celsius))))
        self.assertAlmostEqual(found["error_hot_c"], shift * 93 / span, delta=0.1)

    def test_bench_output(self):
        found = trim_mismatch.figures(CASES / "sample.txt")
        self.assertAlmostEqual(found["untrimmed_error_c"], 0.5, delta=1e-9)
        self.assertEqual(found["error_trim_point_c"], -0.0625)

    def test_bad_outputs_fail(self):
        good = (CASES / "sample.txt").read_text().splitlines()
        cases = {
            "missing line": good[:-1],
            "garbled number": [good[0].replace("0.289362", "0.28x")] + good[1:],
            "unknown device set": [good[0].replace("sample", "other")] + good[1:],
            "repeated line": good + [good[0]],
            "dead sample": [good[0].replace("0.289362", "0.0001")] + good[1:],
            "extra word": [good[0] + " 1"] + good[1:],
        }
        for name, lines in cases.items():
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                trim_mismatch.figures(write(self.folder.name, None, lines))
        with self.assertRaises(MeasurementError):
            trim_mismatch.figures(pathlib.Path(self.folder.name) / "absent.txt")


if __name__ == "__main__":
    unittest.main()

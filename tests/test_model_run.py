import pathlib
import re
import unittest

from ladrem import fit, model, model_run
from ladrem.waveforms import MeasurementError
from tests.test_model_fit import KNOWN

CASES = pathlib.Path(__file__).parent / "cases" / "model"
SETUP = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "vdd": 1.62, "temp": -40.0}


class Parse(unittest.TestCase):
    def test_conversions_with_their_flags(self):
        found = model_run.parse((CASES / "model_output.txt").read_text(), 3)
        self.assertEqual([one["temperature"] for one in found], [-40.0, -39.0, -38.0])
        self.assertEqual(found[1]["code"], 762.0)
        self.assertEqual(found[2]["offset"], -4.5)
        self.assertAlmostEqual(found[0]["crossing"], 759.896989, places=6)
        self.assertEqual((found[2]["ready"], found[2]["overrange"], found[2]["cal_error"]), (1.0, 1.0, 0.0))
        self.assertEqual((found[0]["half_width"], found[0]["full_width"], found[0]["width"]), (465.251, 925.996, 763.902))
        self.assertEqual([(one["reading"], one["alert"]) for one in found], [(-637.0, 0.0), (-623.0, 0.0), (-609.0, 1.0)])

    def test_analog_error_takes_the_offset_of_the_pulses(self):
        # 763.902 - (2 * 465.251 - 925.996) - 759.896989 = -0.500989
        found = model_run.parse((CASES / "model_output.txt").read_text(), 3)
        self.assertAlmostEqual(model_run.analog_error(found[0]), -0.500989, places=9)

    def test_wrong_count_garbled_or_unfinished_fails(self):
        for name, expected in (("model_output.txt", 4), ("model_garbled.txt", 3), ("model_unfinished.txt", 2),
                               ("model_no_reading.txt", 3)):
            with self.subTest(name), self.assertRaises(MeasurementError):
                model_run.parse((CASES / name).read_text(), expected)

    def test_overrides_keep_every_digit(self):
        options = model_run.overrides(fit.complete(KNOWN | {"BEND": -0.0123456789012}))
        self.assertEqual(len(options), len(fit.NAMES))
        self.assertIn("-GBEND=-0.0123456789012", options)
        self.assertIn("-GC_RAMP=2.6e-11", options)
        self.assertIn("-GOVERDRIVE_TEMP=0.004", options)


class Arguments(unittest.TestCase):
    def test_bad_words_and_exponents_fail_before_the_run(self):
        for options in ({"gain_word": 1 << 15}, {"offset_word": -(1 << 15) - 1}, {"gain_word": 0.5},
                        {"pairs_log2": 11}, {"readings_log2": 5}, {"readings_log2": -1}):
            with self.subTest(**options), self.assertRaises(MeasurementError):
                model_run.run(pathlib.Path("/nonexistent/model"), pathlib.Path("/nonexistent"), "case", 27.0, **options)


class Parameters(unittest.TestCase):
    def test_model_and_top_take_the_fitted_names_in_order(self):
        for source in ("rtl/ladrem_model.sv", "tb/model_top.sv"):
            text = (model.ROOT / source).read_text()
            self.assertEqual(tuple(re.findall(r"parameter real (\w+)", text)), fit.NAMES, msg=source)


class ConvertDeck(unittest.TestCase):
    def test_project_deck(self):
        deck = model.convert_deck(SETUP)
        self.assertIn(".include /corner/header.spice\n.include /corner/cells.spice\n", deck)
        self.assertIn(f'simulation="{model.ROOT}/build/cosim/ladrem_cosim.so"', deck)
        self.assertNotIn("$ROOT", deck)
        self.assertNotIn(".param vdd=1.8", deck)
        self.assertNotIn("../spice/", deck)

    def test_deck_that_has_moved_on_fails(self):
        text = (model.ROOT / "benches" / "convert.sp").read_text()
        for broken in (text.replace(".param vdd=1.8\n", ""), text.replace("$ROOT", "/somewhere"),
                       text + ".include ../spice/ladrem_core.spice\n"):
            with self.assertRaises(MeasurementError):
                model.convert_deck(SETUP, broken)


class PairTiming(unittest.TestCase):
    def test_second_pulse_after_the_half_conversion(self):
        full = float(fit.model_ramp_time(KNOWN, fit.vptat(KNOWN, 120), 120))
        second, stop = model.pair_timing(KNOWN, 120, 1)
        self.assertGreater(second, 0.5e-6 + model.SEN_TIME + full / 2 + 1e-6)
        self.assertGreater(stop, second + model.SEN_TIME + full + 1e-6)
        self.assertLess(stop, second + model.SEN_TIME + 1.3 * full + 5e-6)

    def test_two_units_take_twice_as_long(self):
        one, two = model.pair_timing(KNOWN, 27, 1), model.pair_timing(KNOWN, 27, 2)
        fixed = model.SEN_TIME + 3e-6
        self.assertAlmostEqual((two[1] - two[0] - fixed) / (one[1] - one[0] - fixed), 2.0, places=6)


if __name__ == "__main__":
    unittest.main()

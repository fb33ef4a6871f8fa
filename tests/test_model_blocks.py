import pathlib
import unittest

import numpy as np

from ladrem import blocks
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "model"
VDD = 1.8
SETUP = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "vdd": VDD, "temp": 27.0}


class Sweep(unittest.TestCase):
    def test_known_sweep(self):
        sweep = blocks.read_dc(CASES / "dc.txt")
        self.assertEqual(len(sweep["temperature"]), 33)
        self.assertAlmostEqual(sweep["vptat"][0], 0.36 * (1 - 3.2e-3 * 67 + 1.2e-6 * 67**2 - 2.7e-9 * 67**3), places=9)
        self.assertAlmostEqual(sweep["vhalf"][-1] / sweep["vptat"][-1], 0.5, places=9)

    def test_gap_dead_point_garbled_or_missing_fails(self):
        for name in ("dc_gap.txt", "dc_dead.txt", "dc_garbled.txt", "absent.txt"):
            with self.subTest(name), self.assertRaises(MeasurementError):
                blocks.read_dc(CASES / name)


class Leakage(unittest.TestCase):
    def test_copy_less_ramp(self):
        found = blocks.read_leakage(CASES / "leakage.txt")
        self.assertAlmostEqual(found[80] / 5e-12, 1.0, places=4)
        self.assertAlmostEqual(found[120] / 40e-12, 1.0, places=4)

    def test_sign_is_kept(self):
        found = blocks.read_leakage(CASES / "leakage_backwards.txt")
        self.assertGreater(found[80], found[120])

    def test_wrong_temperatures_fail(self):
        with self.assertRaises(MeasurementError):
            blocks.read_leakage(CASES / "leakage_one.txt")


class Trip(unittest.TestCase):
    def test_offsets_of_both_taps_with_their_signs(self):
        found = blocks.read_trip(CASES / "trip.txt", VDD)
        self.assertAlmostEqual(found["full"] * 1e3, 0.267, places=6)
        self.assertAlmostEqual(found["half"] * 1e3, -0.250, places=6)

    def test_no_bracket_one_tap_garbled_or_missing_fails(self):
        for name in ("trip_no_bracket.txt", "trip_one_tap.txt", "trip_garbled.txt", "absent.txt"):
            with self.subTest(name), self.assertRaises(MeasurementError):
                blocks.read_trip(CASES / name, VDD)


def ramp_columns(slope=8000.0, vptat=0.36, kick=4e-3):
    """RST falls at 20.5 us, RAMP rises at slope from then, and V_PTAT dips by kick at that edge and
    recovers within 2 us."""
    time = np.linspace(0, 80e-6, 8001)
    start = 20.5e-6
    rst = np.where(time < start, VDD, 0.0)
    ramp = np.where(time < start, 0.0, slope * (time - start))
    dip = np.where((time >= start) & (time < start + 2e-6), kick, 0.0)
    return {"scale": time, "v(rst)": rst, "v(ramp)": ramp, "v(vptat)": vptat - dip}


class RampSegment(unittest.TestCase):
    def test_segment_ends_at_the_crossing(self):
        segment = blocks.ramp_segment(ramp_columns(), VDD)
        self.assertAlmostEqual(segment["vptat"], 0.36, places=9)
        self.assertLessEqual(segment["ramp"][-1], 0.36)
        self.assertGreater(segment["ramp"][-1], 0.36 - 8000 * 10e-9 * 1.01)
        self.assertAlmostEqual(segment["ramp"][0], 0.036, delta=8000 * 10e-9)
        self.assertAlmostEqual(float(np.polyfit(segment["time"], segment["ramp"], 1)[0]), 8000.0, places=3)
        # The 10 ns grid puts the RST edge half a step early.
        self.assertAlmostEqual(float(np.polyfit(segment["time"], segment["ramp"], 1)[1]), 0.0, delta=8000 * 10e-9)

    def test_ramp_that_never_meets_vptat_fails(self):
        with self.assertRaises(MeasurementError):
            blocks.ramp_segment(ramp_columns(slope=1000.0), VDD)


def pair_columns(delay_half, delay_full, slope=8000.0, vptat=0.36, second=80e-6, half_ends_late=False, offset=0.0):
    """Two conversions of a straight ramp that trips delay after passing VTH plus offset. VTH is
    V_PTAT/2 until the second pulse and V_PTAT after it."""
    time = np.linspace(0, 200e-6, 200001)
    sen, en, ramp = (np.zeros_like(time) for _ in range(3))
    vth = np.where(time < second - 2e-6, vptat / 2, vptat)
    for start, level, delay in ((0.5e-6, vptat / 2, delay_half), (second, vptat, delay_full)):
        fall = start + 20e-6
        trip = fall + (level + offset) / slope + delay
        if half_ends_late and level < vptat:
            trip = second + 5e-6
        sen[(time >= start) & (time < fall)] = VDD
        en[(time >= start) & (time < trip)] = VDD
        ramping = (time >= fall) & (time < trip)
        ramp[ramping] = slope * (time[ramping] - fall)
    return {"scale": time, "v(sen)": sen, "v(en)": en, "v(ramp)": ramp, "v(vth)": vth}


class Pair(unittest.TestCase):
    def test_delays_slopes_and_taps(self):
        found = blocks.pair_delays(pair_columns(200e-9, 150e-9), VDD, 0.0)
        self.assertAlmostEqual(found["half"]["delay"] * 1e9, 200, delta=1.0)
        self.assertAlmostEqual(found["full"]["delay"] * 1e9, 150, delta=1.0)
        self.assertAlmostEqual(found["full"]["slope"], 8000.0, places=3)
        self.assertAlmostEqual(found["half"]["vth"], 0.18, places=9)
        self.assertAlmostEqual(found["full"]["vth"], 0.36, places=9)
        self.assertAlmostEqual(found["half"]["start"] * 1e6, 0.18 / 8000 * 1e6, delta=0.001)

    def test_delays_in_the_other_order(self):
        found = blocks.pair_delays(pair_columns(150e-9, 200e-9, slope=4000.0), VDD, 0.0)
        self.assertAlmostEqual(found["half"]["delay"] * 1e9, 150, delta=1.0)
        self.assertAlmostEqual(found["full"]["delay"] * 1e9, 200, delta=1.0)
        self.assertAlmostEqual(found["half"]["slope"], 4000.0, places=3)

    def test_offset_is_taken_from_the_crossing(self):
        # 0.8 mV on a ramp of 8 V/ms is 100 ns, with the offset's sign either way
        found = blocks.pair_delays(pair_columns(200e-9, 200e-9, offset=0.8e-3), VDD, 0.8e-3)
        self.assertAlmostEqual(found["half"]["delay"] * 1e9, 200, delta=1.0)
        self.assertAlmostEqual(blocks.pair_delays(pair_columns(200e-9, 200e-9), VDD, -0.8e-3)["full"]["delay"] * 1e9,
                               300, delta=1.0)

    def test_half_conversion_past_the_second_pulse_fails(self):
        with self.assertRaises(MeasurementError):
            blocks.pair_delays(pair_columns(200e-9, 200e-9, half_ends_late=True), VDD, 0.0)

    def test_offset_never_reached_fails(self):
        with self.assertRaises(MeasurementError):
            blocks.pair_delays(pair_columns(200e-9, 200e-9), VDD, 5e-3)


class Log(unittest.TestCase):
    def test_failures_are_found(self):
        for line in ("Error: no such vector v(ramp)", "doAnalyses: TRAN:  Timestep too small; time = 2e-05",
                     "tran simulation(s) aborted", "Warning: singular matrix:  check node xcore.ng",
                     "Error on line 12 : xcap ramp 0 ramp_capx", "could not find a valid modelname"):
            with self.subTest(line):
                self.assertIsNotNone(blocks.log_failure(f"Circuit: * deck\n{line}\nNo. of Data Rows : 3\n"))

    def test_gmin_notes_pass(self):
        log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nNo. of Data Rows : 33\n")
        self.assertIsNone(blocks.log_failure(log))


class Decks(unittest.TestCase):
    def test_every_deck_includes_the_corner(self):
        for deck in (blocks.dc_deck(SETUP), blocks.leakage_deck(SETUP), blocks.trip_deck(SETUP),
                     blocks.ramp_deck(SETUP, -40, 80e-6), blocks.pair_deck(SETUP, 120, 1, 60e-6, 150e-6)):
            self.assertIn(".include /corner/header.spice", deck)
            self.assertIn(".include /corner/cells.spice", deck)
            self.assertTrue(deck.startswith("* "))

    def test_half_slope_has_two_capacitor_units(self):
        self.assertEqual(blocks.pair_deck(SETUP, 27, 2, 60e-6, 150e-6).count("ramp_cap"), 2)
        self.assertEqual(blocks.pair_deck(SETUP, 27, 1, 60e-6, 150e-6).count("ramp_cap"), 1)

    def test_temperature_is_set(self):
        self.assertIn("set temp = -40", blocks.pair_deck(SETUP, -40, 1, 60e-6, 150e-6))
        self.assertIn("set temp = 120", blocks.ramp_deck(SETUP, 120, 80e-6))


if __name__ == "__main__":
    unittest.main()

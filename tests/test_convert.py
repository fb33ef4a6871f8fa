import math
import pathlib
import re
import unittest

import numpy as np

from ladrem import convert, transfer
from ladrem.waveforms import MeasurementError

VDD = 1.8
CASES = pathlib.Path(__file__).parent / "cases" / "convert"
SLOPE = 220e-9 / 32e-12  # V/s on the ramp
VPTAT = 0.36
SETTLE = 20e-6
COUNT = 1 / convert.CLOCK_HZ


def synthetic(delay=200e-9, offset_voltage=0.0, pedestal=0.0, quantisation=(0.0, 0.0, 0.0), half_sequence=(1, 0, 0),
              en_edge="fall", idle=25e-6, reading=27.3125, alert=0.0):
    """Three conversions of a known ramp with a comparator of known delay and offset.

    The counts that the controller would make are the analog ones plus a latency of one count and the
    quantisation given for each conversion, so the expected code follows from the times alone.
    """
    events, t = [], 1e-6
    for half in half_sequence:
        threshold = VPTAT / 2 if half else VPTAT
        sen_fall = t + SETTLE
        crossing = sen_fall + (threshold - pedestal) / SLOPE
        trip = sen_fall + (threshold + offset_voltage - pedestal) / SLOPE + delay
        events.append((t, sen_fall, crossing, trip, half))
        t = trip + 3e-6
    stop = t + idle
    time = np.unique(np.concatenate([np.linspace(0, stop, 40001)] + [np.array(event[:4]) + d for event in events
                                                                      for d in (-1e-9, 0.0, 1e-9)]))
    wave = {name: np.zeros_like(time) for name in convert.COLUMNS}
    wave["time"] = time
    wave["vptat"][:] = VPTAT
    wave["vhalf"][:] = VPTAT / 2
    wave["supply"][:] = -50e-9
    counts = []
    for (sen_rise, sen_fall, crossing, trip, half), extra in zip(events, quantisation):
        on = (time >= sen_rise) & (time < sen_fall)
        wave["sen"][on] = VDD
        enabled = (time >= sen_rise) & (time < trip)
        wave["en"][enabled] = VDD
        wave["supply"][enabled] = -2e-6
        wave["half"][(time >= sen_rise - 0.5e-6) & (time < trip + 1e-6)] = VDD * half
        ramping = (time >= sen_fall) & (time < trip)
        wave["ramp"][ramping] = pedestal + SLOPE * (time[ramping] - sen_fall)
        counts.append((trip - sen_fall) / COUNT + 1 + extra)
    if en_edge == "rise":
        wave["en"] = VDD - wave["en"]
    offset = 2 * counts[0] - counts[1]
    code = counts[2] - offset
    last_trip = events[-1][3]
    strobe = (time >= last_trip + 0.2e-6) & (time < last_trip + 0.25e-6)
    wave["valid"][strobe] = 1.0
    wave["ready"][time > events[1][3] + 0.1e-6] = 1.0
    after = time > last_trip + 0.1e-6
    wave["code"][after] = code
    wave["offset"][after] = offset
    # The outputs hold another reading before the strobe, which must not be the one reported.
    wave["temperature"][:] = -3.5
    wave["temperature"][after] = reading
    wave["alert"][:] = 1.0 - alert
    wave["alert"][after] = alert
    reference = (events[-1][2] - events[-1][1]) / COUNT
    return wave, {"code": code, "offset": offset, "reference": reference, "counts": counts}


class Figures(unittest.TestCase):
    def test_delay_and_offset_cancel(self):
        wave, known = synthetic(delay=180e-9, offset_voltage=4e-3)
        result = convert.figures(wave, VDD)
        self.assertAlmostEqual(result["analog_error_lsb"], 0.0, delta=0.02)
        self.assertAlmostEqual(result["error_lsb"], 1.0, delta=0.02)
        self.assertAlmostEqual(result["code_counts"], known["code"], delta=1e-6)
        self.assertAlmostEqual(result["reference_counts"], known["reference"], delta=0.01)

    def test_temperature_and_alert_are_the_controllers_outputs(self):
        # The readings lie far from the curve at the code, so a figure taken from the code fails.
        for reading, alert in ((27.3125, 0.0), (-12.5625, 1.0), (101.0625, 1.0)):
            with self.subTest(reading=reading):
                wave, known = synthetic(reading=reading, alert=alert)
                self.assertGreater(abs(float(transfer.temperature(known["code"])) - reading), 5.0)
                result = convert.figures(wave, VDD)
                self.assertEqual(result["temperature_c"], reading)
                self.assertEqual(result["alert"], alert)

    def test_outputs_read_across_an_edge_fail(self):
        for options in ({"reading": 27.3125 + 1 / 32}, {"alert": 0.5}):
            with self.subTest(**options), self.assertRaises(MeasurementError):
                convert.figures(synthetic(**options)[0], VDD)

    def test_pedestal_is_an_error_with_its_sign(self):
        # A start voltage moves the crossing, which the calibration does not remove.
        pedestal = 1e-3
        expected = pedestal / SLOPE / COUNT
        wave, _ = synthetic(pedestal=pedestal)
        result = convert.figures(wave, VDD)
        self.assertAlmostEqual(result["analog_error_lsb"], expected, delta=0.03)
        self.assertAlmostEqual(result["error_lsb"], expected + 1.0, delta=0.03)
        self.assertAlmostEqual(result["ramp_start_mv"], 1.0, delta=0.01)
        wave, _ = synthetic(pedestal=-pedestal)
        result = convert.figures(wave, VDD)
        self.assertAlmostEqual(result["analog_error_lsb"], -expected, delta=0.03)
        self.assertAlmostEqual(result["error_lsb"], -expected - 1.0, delta=0.03)

    def test_raw_error_carries_the_delay(self):
        delay = 200e-9
        wave, known = synthetic(delay=delay)
        result = convert.figures(wave, VDD)
        self.assertAlmostEqual(result["raw_error_lsb"], delay / COUNT + 1, delta=0.02)
        self.assertAlmostEqual(result["offset_counts"], delay / COUNT + 1, delta=0.02)

    def test_quantisation_hides_nothing(self):
        # The code alone is off by the quantisation; the analog error is not.
        for steps in ((0.45, 0.0, 0.05), (0.0, 0.45, 0.45)):
            wave, known = synthetic(quantisation=steps)
            result = convert.figures(wave, VDD)
            self.assertAlmostEqual(result["code_error_lsb"], steps[2] - 2 * steps[0] + steps[1], delta=0.02)
            self.assertAlmostEqual(result["analog_error_lsb"], 0.0, delta=0.02)

    def test_supply_and_idle(self):
        wave, _ = synthetic()
        result = convert.figures(wave, VDD)
        self.assertAlmostEqual(result["supply_ua"], 2.0, delta=0.01)
        self.assertAlmostEqual(result["idle_na"], 50.0, delta=0.5)
        self.assertGreater(result["energy_pj"], 2e-6 * VDD * 70e-6 * 1e12)
        self.assertLess(result["energy_pj"], 2e-6 * VDD * 85e-6 * 1e12)

    def test_inconsistent_code_fails(self):
        wave, known = synthetic()
        wave["code"][wave["code"] > 0] += 3
        with self.assertRaises(MeasurementError):
            convert.figures(wave, VDD)

    def test_swapped_en_edge_fails(self):
        wave, _ = synthetic(en_edge="rise")
        with self.assertRaises(MeasurementError):
            convert.figures(wave, VDD)

    def test_wrong_calibration_order_fails(self):
        wave, _ = synthetic(half_sequence=(0, 1, 0))
        with self.assertRaises(MeasurementError):
            convert.figures(wave, VDD)

    def test_short_idle_fails(self):
        wave, _ = synthetic(idle=5e-6)
        with self.assertRaises(MeasurementError):
            convert.figures(wave, VDD)


class Files(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            convert.load(CASES / "absent.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasurementError):
            convert.load(CASES / "garbled.txt")

    def test_missing_column_fails(self):
        for name, column in (("no_ramp.txt", "v(xdut.ramp)"), ("no_temperature.txt", "v(temperature)"),
                             ("no_alert.txt", "v(alert)")):
            with self.subTest(name), self.assertRaisesRegex(MeasurementError, re.escape(column)):
                convert.load(CASES / name)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import math
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import numpy as np

from ladrem import startup
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "startup"
VDD = 1.8
VPTAT = 0.288
IREF = 188e-9
RAMP = 10e-6  # VDDA reaches 90% at 9 us
ENABLE_OFF = 80e-6
ENABLE_ON = 100e-6
STOP = 160e-6
EDGE = 10e-9


def rise(time, start, tau):
    """Zero before start, then a first-order rise to one with time constant tau."""
    return np.where(time > start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)


def synthetic(start=10e-6, tau=1e-6, wake_delay=0.5e-6, wake_tau=0.5e-6, iref_delay=0.3e-6, iref_tau=1e-6):
    """A supply ramp, one enable cycle and first-order settling of V_PTAT and I_REF."""
    time = np.union1d(np.linspace(0, STOP, 16001), [ENABLE_OFF + EDGE / 2, ENABLE_ON + EDGE / 2])
    supply = np.interp(time, [0, RAMP], [0, VDD])
    enable = np.interp(time, [0, RAMP, ENABLE_OFF, ENABLE_OFF + EDGE, ENABLE_ON, ENABLE_ON + EDGE],
                       [0, VDD, VDD, 0, 0, VDD])
    running = time < ENABLE_OFF
    awake = time >= ENABLE_ON
    vptat = np.zeros_like(time)
    vptat[running] = VPTAT * rise(time[running], start, tau)
    vptat[awake] = VPTAT * rise(time[awake], ENABLE_ON + wake_delay, wake_tau)
    iref = np.zeros_like(time)
    iref[running] = IREF * rise(time[running], start, tau)
    iref[awake] = IREF * rise(time[awake], ENABLE_ON + iref_delay, iref_tau)
    return {"time": time, "supply": supply, "enable": enable, "vptat": vptat, "iref": iref}


def write(wave, path):
    names = ["time"] + list(startup.COLUMNS.values())
    table = np.column_stack([wave["time"]] + [wave[key] for key in startup.COLUMNS])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.10e")


class SettleTime(unittest.TestCase):
    def test_exponential_from_its_start(self):
        time = np.linspace(0, 100e-6, 20001)
        value = 1 - np.exp(-time / 2e-6)
        self.assertAlmostEqual(startup.settle_time(time, value, 0, 100e-6, 0.01), 2e-6 * math.log(100), delta=5e-9)

    def test_overshoot_settles_from_above(self):
        time = np.linspace(0, 100e-6, 20001)
        value = 1 + 0.5 * np.exp(-time / 2e-6)
        self.assertAlmostEqual(startup.settle_time(time, value, 0, 100e-6, 0.01), 2e-6 * math.log(50), delta=5e-9)

    def test_glitch_counts_its_last_exit(self):
        time = np.linspace(0, 100e-6, 20001)
        value = np.ones_like(time) + np.interp(time, [30e-6, 31e-6, 32e-6, 33e-6], [0, 0.05, 0.05, 0])
        # The glitch falls back through the 1% band at 32.8 us.
        self.assertAlmostEqual(startup.settle_time(time, value, 10e-6, 100e-6, 0.01), 22.8e-6, delta=5e-9)

    def test_already_settled_is_zero(self):
        time = np.linspace(0, 100e-6, 1001)
        self.assertEqual(startup.settle_time(time, np.full_like(time, 0.3), 10e-6, 100e-6, 0.01), 0.0)

    def test_drift_to_the_end_fails(self):
        time = np.linspace(0, 100e-6, 1001)
        value = 0.3 * (1 + 0.1 * time / 100e-6)
        with self.assertRaises(MeasurementError):
            startup.settle_time(time, value, 10e-6, 100e-6, 0.01)


class Figures(unittest.TestCase):
    def test_events(self):
        found = startup.events(synthetic())
        self.assertAlmostEqual(found["vdd"], VDD)
        self.assertAlmostEqual(found["supply_up"], 0.9 * RAMP, delta=1e-9)
        self.assertAlmostEqual(found["enable_off"], ENABLE_OFF + EDGE / 2, delta=1e-9)
        self.assertAlmostEqual(found["enable_on"], ENABLE_ON + EDGE / 2, delta=1e-9)

    def test_known_settling(self):
        result = startup.figures(synthetic(start=10e-6, tau=1e-6))
        self.assertAlmostEqual(result["settle_us"], 1.0 + math.log(100), delta=0.02)
        self.assertAlmostEqual(result["wake_us"], 0.5 + 0.5 * math.log(100) - 0.005, delta=0.02)
        self.assertAlmostEqual(result["wake_iref_us"], 0.3 + math.log(1e4) - 0.005, delta=0.02)
        self.assertAlmostEqual(result["vptat_v"], VPTAT, delta=1e-6)
        self.assertAlmostEqual(result["iref_na"], IREF * 1e9, delta=1e-3)

    def test_slower_start_scales(self):
        result = startup.figures(synthetic(start=12e-6, tau=2e-6))
        self.assertAlmostEqual(result["settle_us"], 3.0 + 2 * math.log(100), delta=0.02)

    def test_dead_start_fails(self):
        wave = synthetic()
        wave["vptat"][:] = 1e-4
        wave["iref"][:] = 1e-12
        with self.assertRaisesRegex(MeasurementError, "did not start"):
            startup.figures(wave)

    def test_low_vptat_fails(self):
        wave = synthetic()
        wave["vptat"] *= 0.19 / VPTAT
        with self.assertRaisesRegex(MeasurementError, "did not start"):
            startup.figures(wave)

    def test_no_restart_fails(self):
        wave = synthetic()
        wave["vptat"][wave["time"] >= ENABLE_ON] = 0.0
        with self.assertRaisesRegex(MeasurementError, "did not restart"):
            startup.figures(wave)

    def test_ringing_to_the_end_fails(self):
        wave = synthetic()
        wave["vptat"] *= 1 + 0.05 * np.sin(2 * np.pi * wave["time"] / 3e-6) * (wave["time"] > 10e-6)
        with self.assertRaisesRegex(MeasurementError, "not settled"):
            startup.figures(wave)

    def test_slow_iref_tail_fails(self):
        wave = synthetic(iref_tau=8e-6)
        with self.assertRaisesRegex(MeasurementError, "I_REF"):
            startup.figures(wave)

    def test_no_idle_fails(self):
        wave = synthetic()
        idle = (wave["time"] >= ENABLE_OFF) & (wave["time"] < ENABLE_ON)
        wave["vptat"][idle] = VPTAT
        with self.assertRaisesRegex(MeasurementError, "never went idle"):
            startup.figures(wave)

    def test_inverted_enable_fails(self):
        wave = synthetic()
        wave["enable"] = wave["supply"] - wave["enable"]
        with self.assertRaisesRegex(MeasurementError, "EN"):
            startup.figures(wave)

    def test_reversed_current_fails(self):
        wave = synthetic()
        wave["iref"] = -wave["iref"]
        with self.assertRaisesRegex(MeasurementError, "does not flow"):
            startup.figures(wave)


class Files(unittest.TestCase):
    def test_main_reports_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(synthetic(), pathlib.Path(folder) / "startup.txt")
            printed = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), contextlib.redirect_stdout(printed):
                startup.main()
        lines = dict(line.split(" = ") for line in printed.getvalue().splitlines())
        self.assertEqual(set(lines), {"settle_us", "wake_us", "wake_iref_us", "vptat_v", "iref_na"})
        self.assertAlmostEqual(float(lines["settle_us"]), 1.0 + math.log(100), delta=0.02)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), self.assertRaises(MeasurementError):
                startup.main()

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasurementError):
            startup.load(CASES / "garbled.txt")

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(MeasurementError, "i\\(vramp\\)"):
            startup.load(CASES / "no_iref.txt")


if __name__ == "__main__":
    unittest.main()

import pathlib
import tempfile
import unittest

from ladrem import flow
from ladrem.waveforms import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class RouteViolations(unittest.TestCase):
    def test_clean_route_reads_its_last_iteration(self):
        # The iterations count 152, 61, 78 and 0.
        self.assertEqual(flow.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")), 0)

    def test_dirty_route_reads_its_last_iteration(self):
        # The iterations count 177, 57, 70, 8 and 8, and the report lists the last 8.
        self.assertEqual(flow.route_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")), 8)

    def test_last_routing_of_two_counts_in_both_orders(self):
        clean, dirty = case("route_clean.log"), case("route_dirty.log")
        self.assertEqual(flow.route_violations(dirty + clean, case("route_clean_drc.rpt")), 0)
        self.assertEqual(flow.route_violations(clean + dirty, case("route_dirty_drc.rpt")), 8)

    def test_report_that_disagrees_fails(self):
        with self.assertRaises(MeasurementError):
            flow.route_violations(case("route_clean.log"), case("route_dirty_drc.rpt"))
        with self.assertRaises(MeasurementError):
            flow.route_violations(case("route_dirty.log"), case("route_clean_drc.rpt"))

    def test_unfinished_route_fails(self):
        with self.assertRaises(MeasurementError):
            flow.route_violations(case("route_unfinished.log"), case("route_clean_drc.rpt"))

    def test_garbled_count_fails(self):
        with self.assertRaises(MeasurementError):
            flow.route_violations(case("route_garbled.log"), case("route_clean_drc.rpt"))

    def test_empty_log_fails(self):
        with self.assertRaises(MeasurementError):
            flow.route_violations("", "")


class Timing(unittest.TestCase):
    def test_known_slacks(self):
        self.assertEqual(flow.timing(case("timing_slow.log"), "slow"),
                         {"setup_slack_slow_ns": 1.797, "hold_slack_slow_ns": 0.386})

    def test_violated_setup_stays_negative(self):
        self.assertEqual(flow.timing(case("timing_violated.log"), "slow"),
                         {"setup_slack_slow_ns": -5.926, "hold_slack_slow_ns": 0.386})

    def test_worst_path_in_either_place(self):
        # The two hold paths are 0.386 (listed first) and 0.601; listed the other way round
        # the figure stays the same.
        log = case("timing_slow.log")
        blocks = log.split("Startpoint:")
        holds = [index for index, block in enumerate(blocks) if "Path Type: min" in block]
        self.assertEqual(len(holds), 2)
        blocks[holds[0]], blocks[holds[1]] = blocks[holds[1]], blocks[holds[0]]
        self.assertEqual(flow.timing("Startpoint:".join(blocks), "slow")["hold_slack_slow_ns"], 0.386)

    def test_swapped_sign_fails(self):
        with self.assertRaises(MeasurementError):
            flow.timing(case("timing_sign_swapped.log"), "slow")

    def test_infinite_slack_fails(self):
        with self.assertRaises(MeasurementError):
            flow.timing(case("timing_not_finite.log"), "slow")

    def test_garbled_slack_fails(self):
        with self.assertRaises(MeasurementError):
            flow.timing(case("timing_garbled.log"), "slow")

    def test_missing_hold_slack_fails(self):
        with self.assertRaises(MeasurementError):
            flow.timing(case("timing_truncated.log"), "slow")

    def test_unconstrained_ports_fail(self):
        with self.assertRaises(MeasurementError):
            flow.timing(case("timing_unconstrained.log"), "slow")

    def test_empty_log_fails(self):
        with self.assertRaises(MeasurementError):
            flow.timing("", "slow")


class Summary(unittest.TestCase):
    def test_design_line(self):
        self.assertEqual(flow.design(case("timing_slow.log")),
                         {"name": "ladrem_ctrl", "cells": 521, "area_um2": 5501.5, "width_um": 117.09, "height_um": 117.09})

    def test_missing_design_line_fails(self):
        with self.assertRaises(MeasurementError):
            flow.design(case("route_clean.log"))

    def test_liberty_files(self):
        files = flow.variables(case("variables.log"), ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
        self.assertTrue(files["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib"))
        self.assertTrue(files["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib"))

    def test_missing_or_doubled_liberty_fails(self):
        with self.assertRaises(MeasurementError):
            flow.variables(case("variables.log"), ["TYPICAL_LIB_FILES"])
        with self.assertRaises(MeasurementError):
            flow.variables("SLOW_LIB_FILES: a.lib b.lib\n", ["SLOW_LIB_FILES"])


class Tools(unittest.TestCase):
    def test_failing_or_missing_tool_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "tool.log"
            with self.assertRaises(MeasurementError):
                flow.run(["false"], log, "false")
            with self.assertRaises(MeasurementError):
                flow.run([str(pathlib.Path(folder) / "no_such_tool")], log, "a missing tool")
            self.assertEqual(flow.run(["echo", "done"], log, "echo"), "done\n")

    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            flow.read(CASES / "no_such_report.rpt")


if __name__ == "__main__":
    unittest.main()

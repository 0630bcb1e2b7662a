import importlib.util
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_figures.py"
SPEC = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_figures)


def timing_text(corner="slow", check="clean", setup="2.5e-9", hold="-1.25e-10", cells="270", extra=""):
    return (
        "OpenROAD 26Q2\n"
        "[WARNING STA-1234] a warning that does not stop the figures\n"
        f"flow: corner = {corner}\n"
        f"flow: check_setup = {check}\n"
        f"flow: setup_slack_s = {setup}\n"
        f"flow: hold_slack_s = {hold}\n"
        f"flow: cells = {cells}\n"
        + extra
    )


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 33.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


class TimingReport(unittest.TestCase):
    def test_slacks_in_ns_with_sign(self):
        report = flow_figures.parse_timing(timing_text(), "slow")
        self.assertAlmostEqual(report["setup_ns"], 2.5, places=9)
        self.assertAlmostEqual(report["hold_ns"], -0.125, places=9)
        self.assertEqual(report["cells"], 270)

    def test_bad_reports_fail(self):
        cases = {
            "missing line": timing_text().replace("flow: hold_slack_s = -1.25e-10\n", ""),
            "garbled slack": timing_text(setup="2.5e-9ns"),
            "garbled line": timing_text(extra="flow: setup slack 2.5\n"),
            "repeated line": timing_text(extra="flow: hold_slack_s = 1e-9\n"),
            "nothing timed": timing_text(setup="1e+30"),
            "unconstrained": timing_text(check="issues"),
            "other corner": timing_text(corner="fast"),
            "no cells": timing_text(cells="0"),
            "error line": timing_text(extra="[ERROR ORD-0007] missing.spef does not exist.\n"),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(flow_figures.FigureError):
                flow_figures.parse_timing(text, "slow")


class Worst(unittest.TestCase):
    def test_lower_slack_in_both_orders(self):
        self.assertEqual(flow_figures.worst({"slow": 0.5, "fast": 2.0}), 0.5)
        self.assertEqual(flow_figures.worst({"slow": 2.0, "fast": 0.5}), 0.5)

    def test_negative_slack_wins(self):
        self.assertEqual(flow_figures.worst({"slow": 0.3, "fast": -0.2}), -0.2)
        self.assertEqual(flow_figures.worst({"slow": -0.2, "fast": 0.3}), -0.2)

    def test_no_corner_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.worst({})


class RouteLog(unittest.TestCase):
    def test_last_count(self):
        self.assertEqual(flow_figures.parse_route_violations(ROUTE_LOG), 2)

    def test_last_count_when_it_grows(self):
        text = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 50.")
        self.assertEqual(flow_figures.parse_route_violations(text), 50)

    def test_no_count_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_garbled_count_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.parse_route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = many.\n")


if __name__ == "__main__":
    unittest.main()

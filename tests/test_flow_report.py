"""Tests of the flow's figures."""

import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402

STA_LOG = """\
Found 3 unannotated drivers.
Startpoint: rst_n (input port clocked by clk)
                                        0.6579   slack (MET)
cells 99
worst setup slack 298.9152 ns
worst hold slack -0.0125 ns
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0198] Complete detail routing.
"""


class FlowReportTest(unittest.TestCase):

    def test_known_slacks(self):
        print("flow report: slack lines read in ns with their sign")
        setup, hold = run_flow.parse_slacks(STA_LOG, "sta log")
        self.assertAlmostEqual(setup, 298.9152, delta=1e-9)
        self.assertAlmostEqual(hold, -0.0125, delta=1e-9)

    def test_last_violation_count(self):
        print("flow report: the router's last count, neither the first nor the least")
        self.assertEqual(run_flow.parse_violations(ROUTE_LOG, "route log"), 5)
        clean = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
        self.assertEqual(run_flow.parse_violations(clean, "route log"), 0)

    def test_worst_in_both_orders(self):
        print("flow report: the worst of unequal corners in both orders")
        self.assertEqual(run_flow.worst([0.4160, 0.1725]), 0.1725)
        self.assertEqual(run_flow.worst([0.1725, 0.4160]), 0.1725)
        self.assertEqual(run_flow.worst([298.9, -0.02]), -0.02)
        self.assertEqual(run_flow.worst([-0.02, 298.9]), -0.02)

    def test_garbled_and_missing_slacks(self):
        print("flow report: missing, garbled and untimed slacks must fail")
        hold_only = "worst hold slack 0.1 ns\n"
        cases = {
            "empty": "",
            "setup missing": hold_only,
            "garbled": "worst setup slack 0.1x ns\n" + hold_only,
            "untimed": "worst setup slack 1.0000e+30 ns\n" + hold_only,
            "not a number": "worst setup slack nan ns\n" + hold_only,
            "twice": "worst setup slack 0.1 ns\nworst setup slack 0.2 ns\n" + hold_only,
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(run_flow.FlowError):
                run_flow.parse_slacks(text, name)

    def test_garbled_and_missing_violations(self):
        print("flow report: a log without a readable count must fail")
        for text in ("", "Number of violations = many.\n", "[INFO DRT-0198] Complete detail routing.\n"):
            with self.subTest(text), self.assertRaises(run_flow.FlowError):
                run_flow.parse_violations(text, "route log")
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst([])

    def test_missing_files(self):
        print("flow report: a missing log or result must fail")
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            with self.assertRaises(run_flow.FlowError):
                run_flow.read_text(folder / "5_2_route.log")
            env = dict(os.environ, PDK_ROOT=str(folder))
            with self.assertRaises(run_flow.FlowError):
                run_flow.time_corner("slow", folder, folder, env)


if __name__ == "__main__":
    unittest.main()

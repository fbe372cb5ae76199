"""Tests of the trim drift bench."""

import contextlib
import io
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_drift  # noqa: E402

CASES = ROOT / "tests" / "cases"


class TrimDriftTest(unittest.TestCase):

    def test_reads_sensor_log(self):
        print("trim_drift: figures of a sensor log at 105 C")
        text = (CASES / "trim_drift_sensor.log").read_text()
        figures = trim_drift.read_sensor_log(text, 105.0, "trim_drift_sensor.log")
        self.assertEqual(figures["offset_mv"], -0.128411)
        self.assertEqual(figures["code"], 127)
        self.assertEqual(figures["draw_q1_area"], 1.06893)
        self.assertEqual(figures["draw_mpa_delvto"], -0.000412906)

    def test_log_without_offset_fails(self):
        print("trim_drift: a log with no offset must fail")
        text = (CASES / "trim_drift_no_offset.log").read_text()
        with self.assertRaisesRegex(trim_drift.BenchError, "offset_mv"):
            trim_drift.read_sensor_log(text, 105.0, "trim_drift_no_offset.log")

    def test_void_logs_fail(self):
        print("trim_drift: garbled, repeated, failed or misplaced runs must fail")
        text = (CASES / "trim_drift_sensor.log").read_text()
        broken = {
            "garbled": text.replace("offset_mv = -0.128411", "offset_mv = -0.12x"),
            "nan": text.replace("offset_mv = -0.128411", "offset_mv = nan"),
            "twice": text + "offset_mv = 0.2\n",
            "failed measure": text + "meas tran t_done when v(done)=0.6 rise=1 failed!\n",
            "error": text + "error: the transient stopped at 3.1e-05 s; no figures printed\n",
            "bad code": text.replace("code = 127", "code = 128"),
            "no analysis": text.replace("Doing analysis at TEMP = 105.000000", "Done"),
        }
        for name, log in broken.items():
            with self.subTest(name), self.assertRaises(trim_drift.BenchError):
                trim_drift.read_sensor_log(log, 105.0, name)

        # the same log read as a run at 0 C
        with self.assertRaisesRegex(trim_drift.BenchError, "not 0 C"):
            trim_drift.read_sensor_log(text, 0.0, "cold")

    def test_worst_offset_both_orders(self):
        print("trim_drift: worst offset of unequal values in both orders")
        self.assertEqual(trim_drift.worst_offset(-0.31, 0.12), 0.31)
        self.assertEqual(trim_drift.worst_offset(0.12, -0.31), 0.31)
        self.assertEqual(trim_drift.worst_offset(0.05, 0.29), 0.29)
        self.assertEqual(trim_drift.worst_offset(0.29, 0.05), 0.29)

    def test_deck_forces_code(self):
        print("trim_drift: a forced deck carries the code bit by bit and its own temperature")
        sensor = trim_drift.SENSOR_DECK.read_text()
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            header.write_text(".option seed=3\n.temp 0\n.param vdd=1.08\n.param npn_mismatch=0\n")
            deck = trim_drift.sensor_deck(sensor, header, "cells.spice", 105.0, 5, "MOLT trim drift test")
            searched = trim_drift.sensor_deck(sensor, header, "cells.spice", 0.0, None, "MOLT trim drift test")
        lines = deck.splitlines()
        self.assertIn(".param forced=1", lines)
        self.assertIn(".param fcode0=1 fcode1=0 fcode2=1 fcode3=0 fcode4=0 fcode5=0 fcode6=0", lines)
        self.assertIn(".param npn_mismatch=0", lines)
        self.assertLess(lines.index(f'.include "{header}"'), lines.index(".temp 105"))
        self.assertNotIn("sg13g2_stdcell.spice", deck)
        self.assertEqual(lines.count(".end"), 1)
        self.assertIn(".param forced=0", searched.splitlines())

        # the forced deck takes an operating point, the searched one the sensor's transient
        self.assertEqual(deck.count(".control"), 2)
        self.assertIn("\nop\n", deck)
        self.assertNotIn("\ntran ", deck)
        self.assertIn("let code = 5", deck)
        self.assertIn("v(xdut.va)=0.5557", deck)
        self.assertIn("\ntran ", searched)
        self.assertNotIn("\nop\n", searched)

    def test_failed_operating_point_falls_back_to_transient(self):
        print("trim_drift: a failed forced operating point reruns as a forced transient")
        calls = []

        def fake_run_deck(name, temp_c, code, setup, mode, transient=False):
            calls.append((name, transient))
            if not transient:
                raise trim_drift.BenchError("cold_code_hot.sp: ngspice exited with 1 (no simulations run!)")
            return {"code": 63, "offset_mv": -0.05, "die_temp_c": temp_c, "r1_ohm": 9400.0}

        with mock.patch.object(trim_drift, "run_deck", fake_run_deck), contextlib.redirect_stdout(io.StringIO()):
            figures = trim_drift.run_sensor("cold_code_hot", 105.0, 61, {})
        self.assertEqual(calls, [("cold_code_hot", False), ("cold_code_hot_transient", True)])
        self.assertEqual(figures["code"], 61)
        self.assertEqual(figures["transient"], 1)

    def test_failed_transient_still_fails(self):
        print("trim_drift: a forced transient that fails after the operating point fails the sample")

        def fake_run_deck(name, temp_c, code, setup, mode, transient=False):
            raise trim_drift.BenchError(f"{name}.sp: ngspice exited with 1")

        with mock.patch.object(trim_drift, "run_deck", fake_run_deck), contextlib.redirect_stdout(io.StringIO()), \
                self.assertRaises(trim_drift.BenchError):
            trim_drift.run_sensor("cold_code_hot", 105.0, 61, {})

    def test_transient_deck_keeps_the_sensor_transient(self):
        print("trim_drift: the fallback deck forces the code in the sensor's own transient")
        sensor = trim_drift.SENSOR_DECK.read_text()
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            header.write_text(".option seed=3\n.temp 0\n.param vdd=1.08\n")
            deck = trim_drift.sensor_deck(sensor, header, "cells.spice", 105.0, 5, "MOLT trim drift test", transient=True)
        self.assertIn(".param forced=1", deck.splitlines())
        self.assertIn("\ntran ", deck)
        self.assertNotIn("\nop\n", deck)

    def test_forced_deck_needs_one_control_block(self):
        print("trim_drift: a sensor body with no or two control blocks must fail")
        body = [".param forced=1", ".control", "tran 20n 1u", ".endc"]
        self.assertIn("op", trim_drift.forced_operating_point(body, 27.0, 64))
        for name, lines in {"none": body[:1], "two": body + body[1:]}.items():
            with self.subTest(name), self.assertRaises(trim_drift.BenchError):
                trim_drift.forced_operating_point(lines, 27.0, 64)

    def test_failed_setup_prints_no_figures(self):
        print("trim_drift: a run that cannot start exits non-zero with no figures")
        with tempfile.TemporaryDirectory() as folder:
            cases = {
                "no header": {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": folder},
                "missing header": {"SIGNOFF_HEADER": f"{folder}/absent.spice",
                                   "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": folder},
            }
            for name, environment in cases.items():
                output = io.StringIO()
                with self.subTest(name), mock.patch.dict(os.environ, environment, clear=True), \
                        contextlib.redirect_stdout(output):
                    status = trim_drift.main()
                self.assertNotEqual(status, 0)
                self.assertIn("error:", output.getvalue())
                self.assertNotIn("drift_pass", output.getvalue())


if __name__ == "__main__":
    unittest.main()

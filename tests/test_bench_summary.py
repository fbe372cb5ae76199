"""Tests of the bench summary of make bench."""

import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_summary"
sys.path.insert(0, str(ROOT / "scripts"))
import bench_summary  # noqa: E402


def place(folder, bench, case):
    """Put a case log where signoff sim leaves a bench's one run."""
    run = pathlib.Path(folder) / bench / "spec" / bench / "slow_temp_0.0_vdd_1.08"
    run.mkdir(parents=True)
    shutil.copy(CASES / case, run / "run.log")


def run_main(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = bench_summary.main(argv)
    return status, out.getvalue(), err.getvalue()


class ReadTest(unittest.TestCase):

    def test_known_figures(self):
        print("bench_summary: sensor log at slow, 0 C, with known figures")
        text = (CASES / "sensor_slow.log").read_text()
        names = [name for name, _, _, _ in bench_summary.KEY_FIGURES["sensor"]]
        figures, reason = bench_summary.read_key_figures(text, names, "sensor_slow.log")
        self.assertEqual(reason, "")
        self.assertEqual(figures, {"temp_error_c": 0.47688, "code": 63.0, "offset_mv": -0.0587841,
                                   "cal_time_us": 11.5015, "idd_ua": 37.6172})

    def test_garbled_figure_fails(self):
        print("bench_summary: a figure that is not a number is refused")
        text = (CASES / "sensor_garbled.log").read_text()
        with self.assertRaises(bench_summary.GarbledLog):
            bench_summary.read_key_figures(text, ["offset_mv"], "sensor_garbled.log")

    def test_disagreeing_repeat_fails(self):
        print("bench_summary: a figure printed twice with different values is refused")
        with self.assertRaises(bench_summary.GarbledLog):
            bench_summary.read_key_figures("gain_db = 71.0\ngain_db = 12.0\n", ["gain_db"], "text")

    def test_failed_run_has_no_figures(self):
        print("bench_summary: a run that reports an error gives no figures")
        text = "gain_db = 71.0\nError: no such vector vout\n"
        figures, reason = bench_summary.read_key_figures(text, ["gain_db"], "text")
        self.assertIsNone(figures["gain_db"])
        self.assertIn("no such vector", reason)


class SummaryTest(unittest.TestCase):

    def test_whole_summary(self):
        print("bench_summary: every key figure of the sensor bench printed")
        with tempfile.TemporaryDirectory() as folder:
            place(folder, "sensor", "sensor_slow.log")
            status, out, _ = run_main([folder, "sensor"])
        self.assertEqual(status, 0)
        self.assertIn("temperature error    +0.477 C", out)
        self.assertIn("trim code            63", out)
        self.assertIn("residual offset      -0.0588 mV", out)
        self.assertIn("supply current       37.62 uA", out)

    def test_missing_figure_is_never_zero(self):
        print("bench_summary: a missing supply current reads missing and fails")
        with tempfile.TemporaryDirectory() as folder:
            place(folder, "sensor", "sensor_no_current.log")
            status, out, err = run_main([folder, "sensor"])
        self.assertEqual(status, 1)
        line = next(line for line in out.splitlines() if "supply current" in line)
        self.assertIn("missing", line)
        self.assertNotRegex(line, r"\b0(\.0+)?\b")
        self.assertIn("1 figure(s) missing", err)

    def test_missing_bench_fails(self):
        print("bench_summary: benches that never ran read missing and fail")
        with tempfile.TemporaryDirectory() as folder:
            place(folder, "sensor", "sensor_slow.log")
            status, out, _ = run_main([folder, "sensor", "gain", "loop", "startup"])
        self.assertEqual(status, 1)
        for label in ("amplifier DC gain", "loop phase margin", "start-up settling"):
            line = next(line for line in out.splitlines() if label in line)
            self.assertIn("missing", line)

    def test_garbled_log_fails(self):
        print("bench_summary: a garbled sensor log fails the summary")
        with tempfile.TemporaryDirectory() as folder:
            place(folder, "sensor", "sensor_garbled.log")
            status, out, _ = run_main([folder, "sensor"])
        self.assertEqual(status, 1)
        self.assertIn("unreadable", out)
        self.assertNotIn("+0.477", out)

    def test_unknown_bench_fails(self):
        print("bench_summary: a bench without key figures is refused")
        with tempfile.TemporaryDirectory() as folder:
            status, _, err = run_main([folder, "psrr"])
        self.assertEqual(status, 1)
        self.assertIn("no key figures", err)


if __name__ == "__main__":
    unittest.main()

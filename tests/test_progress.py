"""Tests of the run progress of make mc and make model."""

import contextlib
import io
import pathlib
import subprocess
import sys
import tempfile
import time
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import progress  # noqa: E402


def write_log(folder, name, text):
    run = pathlib.Path(folder) / "spec" / "sensor" / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text(text)


class ProgressTest(unittest.TestCase):

    def test_only_finished_runs_count(self):
        print("progress: a run counts once its log holds the last figure")
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "slow_sample_1", "code = 63\noffset_mv = 0.1\noffset_pass = 1\n")
            write_log(folder, "slow_sample_2", "code = 62\n")
            write_log(folder, "slow_sample_3", "offset_pass_note = 1\n")
            self.assertEqual(progress.finished(folder, "sensor", "offset_pass"), ["slow_sample_1"])
            self.assertEqual(progress.finished(folder, "gain", "offset_pass"), [])

    def test_echo_prints_each_line_once(self):
        print("progress: echoed lines appear once, and a half-written line waits")
        with tempfile.TemporaryDirectory() as folder:
            seen = {}
            write_log(folder, "typical", "model: 0.0 C: done\nother\nmodel: 27")
            self.assertEqual(progress.new_lines(folder, "sensor", "model:", seen), ["model: 0.0 C: done"])
            write_log(folder, "typical", "model: 0.0 C: done\nother\nmodel: 27.0 C: done\n")
            self.assertEqual(progress.new_lines(folder, "sensor", "model:", seen), ["model: 27.0 C: done"])
            self.assertEqual(progress.new_lines(folder, "sensor", "model:", seen), [])

    def test_command_bench_log(self):
        print("progress: a command bench is followed through its command.log")
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder) / "spec" / "model" / "typical"
            run.mkdir(parents=True)
            (run / "command.log").write_text("model: core_char_0c: done\nagreement_c = 0.025\n")
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                progress.main([folder, "model", "agreement_c", "1", "--log", "command.log", "--echo", "model:",
                               "--every", "0", "--looks", "1"])
        self.assertEqual(out.getvalue(), "  model: core_char_0c: done\n  model: 1 of 1 runs done\n")

    def test_main_prints_count(self):
        print("progress: one look prints the count of finished runs")
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "slow", "offset_pass = 1\n")
            write_log(folder, "slow_sample_1", "offset_pass = 0\n")
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                status = progress.main([folder, "sensor", "offset_pass", "21", "--every", "0", "--looks", "1"])
        self.assertEqual(status, 0)
        self.assertEqual(out.getvalue(), "  sensor: 2 of 21 runs done\n")

    def test_last_lines_printed_when_stopped(self):
        print("progress: lines written just before the stop are still printed")
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder) / "spec" / "model" / "typical"
            run.mkdir(parents=True)
            log = run / "command.log"
            log.write_text("model: corner typical\n")
            watcher = subprocess.Popen([sys.executable, str(ROOT / "scripts" / "progress.py"), folder, "model",
                                        "agreement_c", "1", "--log", "command.log", "--echo", "model:",
                                        "--every", "0.2"], stdout=subprocess.PIPE, text=True)
            time.sleep(1.0)
            log.write_text("model: corner typical\nmodel: largest difference +0.025 C at 105 C\nagreement_c = 0.025\n")
            watcher.terminate()
            out, _ = watcher.communicate(timeout=20)
        self.assertEqual(watcher.returncode, 0)
        self.assertEqual(out.splitlines(), ["  model: corner typical", "  model: largest difference +0.025 C at 105 C",
                                            "  model: 1 of 1 runs done"])

    def test_missing_folder_counts_nothing(self):
        print("progress: a folder that signoff has not made yet prints nothing")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            status = progress.main(["build/never", "sensor", "offset_pass", "21", "--every", "0", "--looks", "2"])
        self.assertEqual(status, 0)
        self.assertEqual(out.getvalue(), "")


if __name__ == "__main__":
    unittest.main()

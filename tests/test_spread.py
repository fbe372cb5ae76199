"""Tests of the mismatch spread model."""

import math
import pathlib
import sys
import tempfile
import threading
import time
import types
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import spread  # noqa: E402

CASES = ROOT / "tests" / "cases"


def threshold_search(threshold_mv, step_mv):
    return spread.sar_search(lambda code: threshold_mv + (64 - code) * step_mv > 0)


class SarSearchTest(unittest.TestCase):

    def test_codes_by_hand(self):
        print("spread: SAR codes worked by hand")
        # comp high below code 40: 64 low, 32 high, 48 low, 40 low, 36 high, 38 high, 39 high
        self.assertEqual(spread.sar_search(lambda code: code < 40), 39)
        # comp high up to code 100: 64, 96 high, 112 low, 104 low, 100 high, 102 low, 101 low
        self.assertEqual(spread.sar_search(lambda code: code <= 100), 100)

    def test_both_signs_of_offset(self):
        print("spread: SAR with a threshold 1.05 mV above and below zero, 0.1 mV step")
        # thr(c) > 0 while c < 74.5, and while c < 53.5
        self.assertEqual(threshold_search(1.05, 0.1), 74)
        self.assertEqual(threshold_search(-1.05, 0.1), 53)

    def test_typical_corner_codes(self):
        print("spread: SAR codes of the typical corner at 0 and 105 C")
        self.assertEqual(threshold_search(-25.9e-3, 0.1199), 63)
        self.assertEqual(threshold_search(-120.6e-3, 0.1204), 62)

    def test_ends_of_range(self):
        print("spread: SAR at both ends of the code range")
        self.assertEqual(spread.sar_search(lambda code: True), 127)
        self.assertEqual(spread.sar_search(lambda code: False), 0)
        self.assertEqual(threshold_search(20.0, 0.1), 127)
        self.assertEqual(threshold_search(-20.0, 0.1), 0)

    def test_search_visits_seven_codes(self):
        print("spread: SAR asks exactly seven decisions, starting at 64")
        asked = []
        spread.sar_search(lambda code: asked.append(code) or code < 10)
        self.assertEqual(asked, [64, 32, 16, 8, 12, 10, 9])


class ConversionTest(unittest.TestCase):

    def test_offset_to_c(self):
        print("spread: 0.1 mV of offset at 378.15 K reads 0.558 C")
        slope = 1.574353e-3
        ptat_v = 378.15 * slope
        error = spread.offset_to_c(0.1e-3, ptat_v, slope)
        self.assertAlmostEqual(error, 0.1e-3 / (8.617333e-5 * math.log(8)), places=4)
        self.assertAlmostEqual(error, 0.5581, places=3)
        self.assertAlmostEqual(spread.offset_to_c(-0.1e-3, ptat_v, slope), -error, places=9)

    def test_ratio_to_c(self):
        print("spread: a 1 % gain error at 400 K reads 4 C")
        slope = 1.5e-3
        self.assertAlmostEqual(spread.ratio_to_c(0.01, 400 * slope, slope), 4.0, places=9)
        self.assertAlmostEqual(spread.ratio_to_c(-0.01, 400 * slope, slope), -4.0, places=9)

    def test_reads_slope(self):
        print("spread: slope constant from benches/slope.inc")
        self.assertGreater(spread.read_slope(), 1e-3)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "slope.inc"
            path.write_text("* no slope here\n")
            with self.assertRaises(spread.SpreadError):
                spread.read_slope(path)


class LogTest(unittest.TestCase):

    def test_reads_figures(self):
        print("spread: figures of a comparator log")
        figures = spread.read_log(CASES / "spread_comparator.log", ["threshold_uv", "dac_step_mv"])
        self.assertEqual(figures, {"threshold_uv": -12.2071, "dac_step_mv": 0.104939})

    def test_void_logs_fail(self):
        print("spread: missing, garbled, repeated and failed figures must fail")
        text = (CASES / "spread_comparator.log").read_text()
        broken = {
            "missing": text.replace("dac_step_mv = 0.104939\n", ""),
            "garbled": text.replace("dac_step_mv = 0.104939", "dac_step_mv = 0.10x"),
            "not finite": text.replace("dac_step_mv = 0.104939", "dac_step_mv = nan"),
            "repeated": text + "dac_step_mv = 0.2\n",
            "error": text + "Error: measure dac_step failed\n",
        }
        for name, case in broken.items():
            with self.subTest(name):
                with self.assertRaises(spread.SpreadError):
                    spread.read_figures(case, ["threshold_uv", "dac_step_mv"], name)

    def test_missing_log_fails(self):
        print("spread: a log that does not exist must fail")
        with self.assertRaisesRegex(spread.SpreadError, "no such log"):
            spread.read_log(CASES / "spread_none.log", ["threshold_uv"])

    def test_missing_samples_fail(self):
        print("spread: a run without its mismatch samples must fail")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(spread.SpreadError, "no sensor runs"):
                spread.sample_figures(folder, "slow", ["offset_mv"])
            sample = pathlib.Path(folder) / "spec" / "sensor" / "slow_sample_1"
            sample.mkdir(parents=True)
            (sample / "run.log").write_text("offset_mv = -0.1\n")
            with self.assertRaisesRegex(spread.SpreadError, "slow_sample_2"):
                spread.sample_figures(folder, "slow", ["offset_mv"])

    def test_sim_samples_read_in_order(self):
        print("spread: 20 samples of one signoff sim point are read by their number")
        with tempfile.TemporaryDirectory() as folder:
            stem = "slow_npn_mismatch_1.0_temp_0.0_vdd_1.08"
            for index in range(1, 21):
                sample = pathlib.Path(folder) / "spec" / "sensor" / f"{stem}_sample_{index}"
                sample.mkdir(parents=True)
                (sample / "run.log").write_text(f"offset_mv = {index / 100}\n")
            plain = pathlib.Path(folder) / "spec" / "sensor" / stem
            plain.mkdir()
            (plain / "run.log").write_text("offset_mv = 9\n")
            samples = spread.sim_sample_figures(folder, ["offset_mv"])
        self.assertEqual([sample["offset_mv"] for sample in samples], [index / 100 for index in range(1, 21)])

    def test_sim_samples_missing_fail(self):
        print("spread: a signoff sim folder without its 20 samples must fail")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(spread.SpreadError, "make model runs them"):
                spread.sim_sample_figures(folder, ["offset_mv"])
            sample = pathlib.Path(folder) / "spec" / "sensor" / "typical_sample_1"
            sample.mkdir(parents=True)
            (sample / "run.log").write_text("offset_mv = -0.1\n")
            with self.assertRaisesRegex(spread.SpreadError, "sample 2, not one"):
                spread.sim_sample_figures(folder, ["offset_mv"])

    def test_block_runs_held_to_jobs(self):
        print("spread: block runs never exceed --jobs at once")
        running, peak, lock = [0], [0], threading.Lock()

        def fake_sim(bench, corner, temp_c, out, schematic=False):
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1
            return out

        original = spread.signoff_sim
        spread.signoff_sim = fake_sim
        try:
            for jobs in (1, 2, 3):
                peak[0] = 0
                logs = spread.run_blocks("build/never", False, jobs)
                self.assertEqual(sorted(logs), ["comparator", "gain", "op_slow", "op_typical"])
                self.assertEqual(peak[0], jobs)
        finally:
            spread.signoff_sim = original

    def test_block_run_exit_codes(self):
        print("spread: a block run with a missed row is read, one that could not run fails")
        original_run, original_log = spread.subprocess.run, spread.run_log
        spread.run_log = lambda out, bench: f"{out}/{bench}"
        try:
            with tempfile.TemporaryDirectory() as folder:
                out = str(pathlib.Path(folder) / "block")
                for code in (0, 1):
                    spread.subprocess.run = lambda *args, code=code, **kwargs: types.SimpleNamespace(returncode=code)
                    self.assertEqual(spread.signoff_sim("gain", "slow", 0, out), f"{out}/gain")
                for code in (2, 3, -9):
                    spread.subprocess.run = lambda *args, code=code, **kwargs: types.SimpleNamespace(returncode=code)
                    with self.assertRaisesRegex(spread.SpreadError, f"exited with {code}"):
                        spread.signoff_sim("gain", "slow", 0, out)
        finally:
            spread.subprocess.run, spread.run_log = original_run, original_log

    def test_sample_source_needed(self):
        print("spread: neither a whole run nor both sample folders must fail")
        for argv in ([], ["--slow-samples", "a"], ["--run", "a", "--typical-samples", "b"]):
            self.assertEqual(spread.main(argv + ["--out", "build/never.json"]), 1)


class WorstTest(unittest.TestCase):

    def test_largest_magnitude_both_orders(self):
        print("spread: the worst offset keeps its sign in either order")
        self.assertEqual(spread.largest_magnitude([0.1, -0.3]), -0.3)
        self.assertEqual(spread.largest_magnitude([-0.3, 0.1]), -0.3)
        self.assertEqual(spread.largest_magnitude([0.2, -0.1]), 0.2)
        self.assertEqual(spread.largest_magnitude([-0.1, 0.2]), 0.2)
        with self.assertRaises(spread.SpreadError):
            spread.largest_magnitude([])


class KitTest(unittest.TestCase):

    def test_reads_mos_parameters(self):
        print("spread: MOS mismatch parameters")
        mos = spread.read_mos_mismatch((CASES / "spread_kit_mos.lib").read_text(), "spread_kit_mos.lib")
        self.assertEqual(mos["nmos"]["delvto_v"], 0.004)
        self.assertEqual(mos["pmos"]["factuo"], 0.003)
        self.assertAlmostEqual(mos["pmos"]["dw_um"], 0.006, places=12)
        self.assertAlmostEqual(mos["nmos"]["dl_um"], 0.003, places=12)

    def test_missing_mos_parameter_fails(self):
        print("spread: a missing MOS parameter must fail")
        text = (CASES / "spread_kit_mos.lib").read_text().replace(".param sg13g2_lv_pmos_dl_mm", "* gone")
        with self.assertRaisesRegex(spread.SpreadError, "pmos_dl_mm"):
            spread.read_mos_mismatch(text, "case")

    def test_reads_rppd_parameters(self):
        print("spread: rppd mismatch, not that of rsil")
        rppd = spread.read_rppd_mismatch((CASES / "spread_kit_rppd.lib").read_text(), "spread_kit_rppd.lib")
        self.assertEqual(rppd, {"smm_rsh": 2.0, "smm_w": 0.02, "smm_l": 0.03})
        with self.assertRaises(spread.SpreadError):
            spread.read_rppd_mismatch("* no resistors\n", "case")

    def test_reads_hbt_area(self):
        print("spread: npn13G2 area sigma, not that of npn13G2l")
        text = (CASES / "spread_kit_hbt.lib").read_text()
        self.assertEqual(spread.read_hbt_area_sigma(text, "spread_kit_hbt.lib"), 0.07)
        with self.assertRaises(spread.SpreadError):
            spread.read_hbt_area_sigma(text.replace("agauss(1, 0.07", "gauss(1, 0.07"), "case")

    def test_mos_sigma(self):
        print("spread: MOS current sigma, threshold term and the absolute width term")
        mos = {"delvto_v": 0.004, "factuo": 0.0, "dw_um": 0.0, "dl_um": 0.0}
        # 4 mV um over 2 um is 2 mV, at gm/Id = 25 a 5 % current error
        self.assertAlmostEqual(spread.mos_current_sigma(mos, 1, 4, 25), 0.05, places=12)
        mos = {"delvto_v": 0.0, "factuo": 0.0, "dw_um": 0.005, "dl_um": 0.0}
        self.assertAlmostEqual(spread.mos_current_sigma(mos, 0.5, 4, 25), 0.01, places=12)

    def test_rppd_sigma(self):
        print("spread: rppd unit sigma, sheet and width terms")
        sheet = {"smm_rsh": 1.5, "smm_w": 0.0, "smm_l": 0.0}
        self.assertAlmostEqual(spread.rppd_sigma(sheet, 2, 20), 0.015 / math.sqrt(40), places=12)
        width = {"smm_rsh": 0.0, "smm_w": 0.01, "smm_l": 0.0}
        self.assertAlmostEqual(spread.rppd_sigma(width, 2, 25), 0.001, places=12)


class HistogramTest(unittest.TestCase):

    def test_histogram_covers_values(self):
        print("spread: histogram edges cover every value")
        values = [-0.12, -0.01, 0.0, 0.04, 0.26]
        edges, counts = spread.histogram(values)
        self.assertEqual(edges[0], -0.15)
        self.assertEqual(edges[-1], 0.3)
        self.assertEqual(sum(counts), len(values))
        self.assertEqual(counts[0], 1)
        self.assertEqual(counts[-1], 1)


if __name__ == "__main__":
    unittest.main()

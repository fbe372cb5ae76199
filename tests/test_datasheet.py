"""Tests of the datasheet generator's reading and picking."""

import json
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402


def rows(*entries):
    return [{"row": name, "where": where, "value": value, "unit": "", "netlist": "schematic"}
            for name, where, value in entries]


class PickTest(unittest.TestCase):

    def test_longest_startup_both_orders(self):
        print("datasheet: longest start-up picked in both orders")
        entries = [("startup", "slow temp=0", 26.2567), ("startup", "fast temp=105", 11.0575)]
        for order in (entries, list(reversed(entries))):
            self.assertEqual(datasheet.pick_extreme(rows(*order), "startup", True)["where"], "slow temp=0")

    def test_lowest_margin_both_orders(self):
        print("datasheet: lowest phase margin picked in both orders")
        entries = [("phase_margin", "fast temp=0", 83.8995), ("phase_margin", "slow temp=0", 86.2096),
                   ("phase_margin", "typical temp=105", 84.7869)]
        for order in (entries, list(reversed(entries))):
            self.assertEqual(datasheet.pick_extreme(rows(*order), "phase_margin", False)["where"], "fast temp=0")

    def test_missing_row_fails(self):
        print("datasheet: a row absent from the values fails")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.pick_extreme(rows(("startup", "slow temp=0", 1.0)), "phase_margin", False)


class SupplyTest(unittest.TestCase):

    def test_per_volt_known_answer(self):
        print("datasheet: error per volt of supply, known answer and sign")
        entries = [
            ("supply_error", "slow temp=0 vdd=1.08", 0.10),
            ("supply_error", "slow temp=0 vdd=1.32", 0.34),
            ("supply_error", "slow temp=105 vdd=1.08", 0.50),
            ("supply_error", "slow temp=105 vdd=1.32", 0.26),
        ]
        for order in (entries, list(reversed(entries))):
            result = datasheet.supply_per_volt(rows(*order))
            self.assertAlmostEqual(result[("slow", 0.0)], 1.0, places=9)
            self.assertAlmostEqual(result[("slow", 105.0)], -1.0, places=9)

    def test_missing_end_fails(self):
        print("datasheet: a missing supply end fails")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.supply_per_volt(rows(("supply_error", "slow temp=0 vdd=1.08", 0.1),
                                           ("supply_error", "slow temp=105 vdd=1.08", 0.1),
                                           ("supply_error", "slow temp=105 vdd=1.32", 0.1)))


class PlaceTest(unittest.TestCase):

    def test_places_and_folders(self):
        print("datasheet: places of values.csv and their run folders")
        self.assertEqual(datasheet.point_folder("slow temp=105 vdd=1.32"), "slow_temp_105_vdd_1.32")
        self.assertEqual(datasheet.point_folder("typical skew=-1 temp=0"), "typical_skew_-1_temp_0")
        self.assertEqual(datasheet.parse_where("slow, mean of 20 samples"), ("slow", {}, 20))
        corner, params, samples = datasheet.parse_where("typical npn_mismatch=0 temp=105, mean of 20 samples")
        self.assertEqual((corner, params, samples), ("typical", {"npn_mismatch": "0", "temp": "105"}, 20))
        self.assertTrue(datasheet.same_place("slow temp=0", "slow temp=0.0"))
        self.assertFalse(datasheet.same_place("slow temp=0", "slow temp=105.0"))
        self.assertFalse(datasheet.same_place("slow temp=0", "fast temp=0"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.parse_where("temp=0")

    def test_corner_curves_pinned(self):
        print("datasheet: temperature curves with pinned conditions")
        values = rows(("temperature_error", "fast skew=0.0 temp=105.0 trelease=30u vdd=1.32", 0.8),
                      ("temperature_error", "fast skew=0.0 temp=0.0 trelease=30u vdd=1.32", 1.1))
        curves = datasheet.corner_curves(values, "temperature_error", ("vdd", "skew", "trelease"))
        self.assertEqual(curves, {"fast": [(0.0, 1.1), (105.0, 0.8)]})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.corner_curves(values, "temperature_error")


class ReadTest(unittest.TestCase):

    def test_garbled_values_fail(self):
        print("datasheet: garbled values.csv lines fail")
        for name in ("values_garbled.csv", "values_short.csv"):
            with self.assertRaises(datasheet.DatasheetError) as caught:
                datasheet.read_values(CASES / name)
            self.assertIn(name, str(caught.exception))

    def test_missing_values_fail(self):
        print("datasheet: a missing values.csv fails")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(CASES / "absent.csv")

    def test_model_bench(self):
        print("datasheet: model.json read, missing and short")
        model = datasheet.read_model_bench(CASES / "model_bench" / "model.json")
        self.assertEqual(model["temps"], [0.0, 27.0, 55.0, 80.0, 105.0])
        self.assertAlmostEqual(model["noise_uv"], 50.0)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_model_bench(CASES / "absent" / "model.json")
        data = json.loads((CASES / "model_bench" / "model.json").read_text())
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "model.json"
            for change in ("noise", "agreement_c"):
                broken = dict(data)
                del broken[change]
                path.write_text(json.dumps(broken))
                with self.assertRaises(datasheet.DatasheetError):
                    datasheet.read_model_bench(path)
            broken = dict(data, model_temp_error_c=[0.1, 0.2])
            path.write_text(json.dumps(broken))
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_model_bench(path)
            path.write_text("{\"corner\": ")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_model_bench(path)

    def test_spread_and_records(self):
        print("datasheet: spread.json and records.json read, key missing")
        spread = datasheet.read_spread(CASES / "model" / "spread.json")
        self.assertEqual(len(spread["counts"]), len(spread["edges"]) - 1)
        self.assertEqual(set(datasheet.read_records(CASES / "model" / "records.json")), set(datasheet.CORNERS))
        data = json.loads((CASES / "model" / "spread.json").read_text())
        del data["output_spread"]["npn_scaled_sigma_c"]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "spread.json"
            path.write_text(json.dumps(data))
            with self.assertRaises(datasheet.DatasheetError) as caught:
                datasheet.read_spread(path)
            self.assertIn("npn_scaled_sigma_c", str(caught.exception))

    def test_log_figures(self):
        print("datasheet: figures of a run log, found, missing and garbled")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.log"
            path.write_text("offset_mv = -0.181012\npsrr_db_1k          =  5.934646e+01\n")
            self.assertAlmostEqual(datasheet.read_log_figure(path, "offset_mv"), -0.181012)
            self.assertAlmostEqual(datasheet.read_log_figure(path, "psrr_db_1k"), 59.34646)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_log_figure(path, "temp_error_c")
            path.write_text("offset_mv = nan\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_log_figure(path, "offset_mv")
            path.write_text("offset_mv = -0.18x\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_log_figure(path, "offset_mv")

    def test_curves(self):
        print("datasheet: wrdata curves, header and garbled line")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "psrr.txt"
            path.write_text(" frequency  psrr_db\n 1e-1 59.3\n 1e3 59.2\n")
            freq, psrr = datasheet.read_curve(path, ["frequency", "psrr_db"])
            self.assertEqual(freq, [0.1, 1000.0])
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_curve(path, ["time", "v(ptat_out)", "v(vdd)"])
            path.write_text(" frequency  psrr_db\n 1e-1 59.3\n 1e3\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_curve(path, ["frequency", "psrr_db"])


class LoopTest(unittest.TestCase):

    def test_crossover_known_answer(self):
        print("datasheet: crossover and phase margin of a one-pole loop")
        freq = [10 ** (k / 20) for k in range(0, 161)]
        gain = [60 - 20 * max(0.0, (k / 20) - 1) for k in range(0, 161)]
        for phase_at_crossing, margin in ((-90.0, 90.0), (-135.0, 45.0), (270.0, 90.0)):
            phase = [phase_at_crossing] * len(freq)
            crossing, found = datasheet.crossover(freq, gain, phase)
            self.assertAlmostEqual(crossing, 1e4, delta=1.0)
            self.assertAlmostEqual(found, margin, places=6)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.crossover(freq, [g + 200 for g in gain], [-90.0] * len(freq))


class HistogramTest(unittest.TestCase):

    def test_bins_and_outside(self):
        print("datasheet: sample histogram on the model's bins")
        counts, outside = datasheet.histogram([-0.38, -0.2, -0.1, 0.0, 0.3, 0.31], [-0.3, -0.1, 0.1, 0.3])
        self.assertEqual(counts, [1, 2, 1])
        self.assertEqual(outside, 2)


class SourceTest(unittest.TestCase):

    def test_sources(self):
        print("datasheet: source of a run from its cell list")
        self.assertEqual(datasheet.cells_source(CASES / "cells_extracted_amplifier.spice", "sensor"),
                         "extracted amplifier")
        self.assertEqual(datasheet.cells_source(CASES / "cells_schematic.spice", "sensor"), "schematic")
        self.assertEqual(datasheet.cells_source(CASES / "cells_none.spice", "logic"), "logic")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.cells_source(CASES / "cells_none.spice", "unknown")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.cells_source(CASES / "absent.spice", "sensor")


class AreaTest(unittest.TestCase):

    def test_device_areas(self):
        print("datasheet: device area estimates, known answers")
        kind, area = datasheet.device_area("sg13_lv_nmos", {"w": "2u", "l": "4u"}, "case")
        self.assertEqual(kind, "MOS")
        self.assertAlmostEqual(area, datasheet.MOS_FACTOR * 8.0)
        _, area = datasheet.device_area("rppd", {"w": "2u", "l": "20u"}, "case")
        self.assertAlmostEqual(area, (2 + datasheet.RESISTOR_SPACE_UM) * (20 + 2 * datasheet.RESISTOR_HEAD_UM))
        _, area = datasheet.device_area("cap_cmim", {"w": "36.5u", "l": "36.5u"}, "case")
        self.assertAlmostEqual(area, 36.5 * 36.5)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.device_area("sg13_lv_nmos", {"w": "2u"}, "case")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.device_area("nokit_res", {"w": "2u", "l": "2u"}, "case")

    def test_block_with_hierarchy(self):
        print("datasheet: block area through subcircuits and multipliers")
        subckts = datasheet.read_subckts([CASES / "area.sp"])
        kinds = datasheet.block_area("pair", subckts, {})
        self.assertAlmostEqual(kinds["MOS"], 3 * datasheet.MOS_FACTOR * 8.0)
        resistor = (2 + datasheet.RESISTOR_SPACE_UM) * (20 + 2 * datasheet.RESISTOR_HEAD_UM)
        self.assertAlmostEqual(kinds["resistor"], resistor)
        self.assertAlmostEqual(kinds["capacitor"], 100.0)
        self.assertAlmostEqual(kinds["wiring"], 0.0)
        self.assertGreater(kinds["npn13G2"], datasheet.NPN_OUTLINE_UM[0] * datasheet.NPN_OUTLINE_UM[1])
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.block_area("odd", subckts, {})


class PlanTest(unittest.TestCase):

    def test_plan_names_missing_waveforms(self):
        print("datasheet: plan of the reruns for waveforms a whole run lacks")
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder)
            (run / "spec").mkdir()
            (run / "spec" / "values.csv").write_text(
                "row,where,value,unit,netlist\n"
                "startup,fast temp=105,11.0,us,schematic\n"
                "startup,slow temp=0,26.3,us,schematic\n"
                "phase_margin,slow temp=0,86.2,deg,schematic\n"
                "phase_margin,fast temp=0,83.9,deg,schematic\n")
            for bench, point in (("startup", "slow_temp_0"), ("loop", "fast_temp_0")):
                (run / "spec" / bench / point).mkdir(parents=True)
            self.assertEqual(datasheet.plan(run), ["startup slow temp=0", "loop fast temp=0"])
            (run / "spec" / "loop" / "fast_temp_0" / "loop_bode.txt").write_text("frequency gmain pmain\n")
            self.assertEqual(datasheet.plan(run), ["startup slow temp=0"])
            shutil.rmtree(run / "spec" / "startup" / "slow_temp_0")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.plan(run)

    def test_waveform_from_run_or_rerun(self):
        print("datasheet: waveform taken from the whole run, else from a rerun at the same point")
        with tempfile.TemporaryDirectory() as folder:
            run, work = pathlib.Path(folder) / "run", pathlib.Path(folder) / "work"
            kept = run / "spec" / "loop" / "fast_temp_0"
            kept.mkdir(parents=True)
            (kept / "loop_bode.txt").write_text("frequency gmain pmain\n")
            self.assertEqual(datasheet.waveform_folder(run, work, "loop", "fast temp=0", "loop_bode.txt"),
                             (kept, None))
            (kept / "loop_bode.txt").unlink()
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.waveform_folder(run, work, "loop", "fast temp=0", "loop_bode.txt")
            rerun = work / "loop" / "spec" / "loop" / "fast_temp_0.0"
            rerun.mkdir(parents=True)
            (rerun / "loop_bode.txt").write_text("frequency gmain pmain\n")
            (work / "loop" / "spec" / "values.csv").write_text(
                "row,where,value,unit,netlist\nphase_margin,fast temp=0.0,83.9,deg,schematic\n")
            self.assertEqual(datasheet.waveform_folder(run, work, "loop", "fast temp=0", "loop_bode.txt"),
                             (rerun, work / "loop"))
            (run / "spec" / "loop" / "slow_temp_0").mkdir()
            with self.assertRaises(datasheet.DatasheetError) as caught:
                datasheet.waveform_folder(run, work, "loop", "slow temp=0", "loop_bode.txt")
            self.assertIn("not at slow temp=0", str(caught.exception))


if __name__ == "__main__":
    unittest.main()

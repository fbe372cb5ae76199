"""Tests of the layout rule check."""

import math
import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "layout" / "check_rules.py"
DRAW = ROOT / "layout" / "draw_case.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
TIMEOUT_S = 300

# 1 nm grid plus the rounding of the grown ties
TOLERANCE_UM = 0.002

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
FIGURES = ["lub_worst_um", "lub_violations"]
for metal in METALS:
    FIGURES += [f"{metal}_wide_space_min_um", f"{metal}_wide_violations"]
    if metal != "topmetal2":
        FIGURES += [f"{metal}_wide10_space_min_um", f"{metal}_wide10_violations"]

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# expected figures of each case, anything not listed is none and 0
LUB_PASS = {"lub_worst_um": 15.0}
LUB_FAIL = {"lub_worst_um": 35.0, "lub_violations": 2}
METAL_PASS = {
    "metal1_wide_space_min_um": 0.22,
    "metal2_wide_space_min_um": 0.24,
    "metal3_wide_space_min_um": 0.25,
}
METAL_FAIL = {
    "metal1_wide_space_min_um": 0.20, "metal1_wide_violations": 2,
    "metal4_wide_space_min_um": 0.23, "metal4_wide_violations": 1,
}


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


class CheckRulesTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="check_rules_")
        cls.folder = pathlib.Path(cls.scratch.name)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def setUp(self):
        if not (os.path.isfile(PYTHON_EXE) and os.access(PYTHON_EXE, os.X_OK)):
            self.fail(f"{PYTHON_EXE} is missing or not executable, set PYTHON_EXE to a Python with klayout")

    def run_python(self, *args):
        return subprocess.run([PYTHON_EXE, *map(str, args)], capture_output=True, text=True,
                              timeout=TIMEOUT_S, cwd=ROOT)

    def draw(self, case, reverse=False, drop_layer=None):
        lines = (CASES / case).read_text(encoding="utf-8").splitlines()
        if drop_layer is not None:
            lines = [line for line in lines if line.split()[:1] != [str(drop_layer)]]
        if reverse:
            lines.reverse()
        name = case.replace(".txt", "") + ("_reversed" if reverse else "")
        text = self.folder / f"{name}.txt"
        text.write_text("\n".join(lines) + "\n", encoding="utf-8")
        gds = self.folder / f"{name}.gds"
        result = self.run_python(DRAW, text, gds)
        self.assertEqual(result.returncode, 0, f"draw_case failed on {case}:\n{result.stderr}")
        return gds

    def check(self, gds, code, *options):
        result = self.run_python(CHECK, gds, *options)
        self.assertEqual(result.returncode, code,
                         f"exit {result.returncode}, expected {code}\n{result.stdout}\n{result.stderr}")
        return result, figures_of(result.stdout)

    def assert_figures(self, case, code, expected, reverse=False):
        _, found = self.check(self.draw(case, reverse), code)
        for name in FIGURES:
            self.assertEqual(len(found.get(name, [])), 1, f"{case}: {name} printed {len(found.get(name, []))} times")
            text = found[name][0]
            want = expected.get(name, 0 if name.endswith("_violations") else None)
            if want is None:
                self.assertEqual(text, "none", f"{case}: {name}")
            elif isinstance(want, float) and math.isinf(want):
                self.assertEqual(text, "inf", f"{case}: {name}")
            elif isinstance(want, int):
                self.assertEqual(text, str(want), f"{case}: {name}")
            else:
                self.assertAlmostEqual(float(text), want, delta=TOLERANCE_UM, msg=f"{case}: {name}")

    def assert_both_orders(self, case, code, expected):
        for reverse in (False, True):
            with self.subTest(reverse=reverse):
                self.assert_figures(case, code, expected, reverse)

    def test_lub_pass(self):
        print("check rules: LU.b holds, worst of 8, 13 and 15 um in both orders")
        self.assert_both_orders("rules_lub_pass.txt", 0, LUB_PASS)

    def test_lub_fail(self):
        print("check rules: LU.b breaks at 35 and 30 um in both orders, uncontacted and NWell taps ignored")
        self.assert_both_orders("rules_lub_fail.txt", 1, LUB_FAIL)

    def test_lub_no_tie(self):
        print("check rules: N+ with no tie at all is a violation")
        self.assert_figures("rules_lub_notie.txt", 1, {"lub_worst_um": math.inf, "lub_violations": 1})

    def test_lub_ring(self):
        print("check rules: N+ inside a guard ring is measured to the ring's inner edge")
        self.assert_figures("rules_lub_ring.txt", 0, {"lub_worst_um": 14.0})

    def test_metal_pass(self):
        print("check rules: Metal1 0.22 um and Metal2 and Metal3 0.24 um held, in both orders")
        self.assert_both_orders("rules_metal_pass.txt", 0, METAL_PASS)

    def test_metal_fail(self):
        print("check rules: Metal1 and Metal4 below their wide-line space, in both orders")
        self.assert_both_orders("rules_metal_fail.txt", 1, METAL_FAIL)

    def test_metal10_pass(self):
        print("check rules: 0.6 um held beside a 12 um plate on Metal3")
        self.assert_figures("rules_metal10_pass.txt", 0, {
            "metal3_wide_space_min_um": 0.5,
            "metal3_wide10_space_min_um": 0.6,
        })

    def test_metal10_fail(self):
        print("check rules: 0.5 um beside a 12 um plate on Metal1 breaks, beside a 10 um plate on Metal5 holds")
        self.assert_figures("rules_metal10_fail.txt", 1, {
            "metal1_wide_space_min_um": 0.5, "metal1_wide_violations": 1,
            "metal1_wide10_space_min_um": 0.5, "metal1_wide10_violations": 1,
            "metal5_wide_space_min_um": 0.5,
        })

    def test_topmetal2_pass(self):
        print("check rules: TopMetal2 5 um held, a 50 um run and an IND line exempt")
        self.assert_figures("rules_topmetal2_pass.txt", 0, {"topmetal2_wide_space_min_um": 5.0})

    def test_topmetal2_fail(self):
        print("check rules: TopMetal2 4 um beside a 6 um line over 60 um breaks")
        self.assert_figures("rules_topmetal2_fail.txt", 1, {
            "topmetal2_wide_space_min_um": 4.0, "topmetal2_wide_violations": 1,
        })

    def assert_error(self, gds, *options):
        result, found = self.check(gds, 2, *options)
        self.assertEqual(found, {}, f"figures printed on an error:\n{result.stdout}")
        self.assertIn("error:", result.stderr)

    def test_missing_file(self):
        print("check rules: a missing GDS fails with exit 2 and no figures")
        self.assert_error(self.folder / "absent.gds")

    def test_garbage_file(self):
        print("check rules: an unreadable GDS fails with exit 2 and no figures")
        garbage = self.folder / "garbage.gds"
        garbage.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file" * 8)
        self.assert_error(garbage)

    def test_no_activ(self):
        print("check rules: a layout without Activ fails with exit 2")
        self.assert_error(self.draw("rules_metal_pass.txt", drop_layer=1))

    def test_unknown_top(self):
        print("check rules: an absent top cell fails with exit 2")
        self.assert_error(self.draw("rules_lub_pass.txt"), "--top", "absent_cell")

    def test_malformed_case(self):
        print("draw case: a line without six fields fails with exit 2")
        case = self.folder / "malformed.txt"
        case.write_text("# malformed\n8 0 0 0 1\n", encoding="utf-8")
        result = self.run_python(DRAW, case, self.folder / "malformed.gds")
        self.assertEqual(result.returncode, 2, result.stderr)
        self.assertFalse((self.folder / "malformed.gds").exists())


if __name__ == "__main__":
    unittest.main()

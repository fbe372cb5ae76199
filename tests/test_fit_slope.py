"""Tests of the slope fit."""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import fit_slope  # noqa: E402

TEMPS = (0.0, 27.0, 55.0, 80.0, 105.0)


def log_text(temp, volt):
    return f"Circuit: sensor\ncal_time_us = 12.0\nvptat_v = {volt:.9g}\ndie_temp_c = {temp:g}\n"


class FitSlopeTest(unittest.TestCase):

    def test_known_slope(self):
        print("fit_slope: known PTAT slope of 1.65 mV/K")
        points = [(t, 1.65e-3 * (t + 273.15)) for t in TEMPS]
        self.assertAlmostEqual(fit_slope.fit_slope(points), 1.65e-3, delta=1e-12)
        for _, error in fit_slope.errors_c(points, 1.65e-3):
            self.assertAlmostEqual(error, 0.0, delta=1e-9)

    def test_factor_two_and_sign(self):
        print("fit_slope: a doubled slope reads as twice the temperature")
        points = [(t, 2 * 1.65e-3 * (t + 273.15)) for t in TEMPS]
        errors = dict(fit_slope.errors_c(points, 1.65e-3))
        self.assertAlmostEqual(errors[27.0], 300.15, delta=1e-6)
        hot_high = [(t, 1.65e-3 * (t + 273.15) + (0.001 if t == 105.0 else 0.0)) for t in TEMPS]
        errors = dict(fit_slope.errors_c(hot_high, 1.65e-3))
        self.assertGreater(errors[105.0], 0.5)

    def test_order_does_not_matter(self):
        print("fit_slope: unequal points in both orders")
        points = [(t, 1.6e-3 * (t + 273.15) * (1 + 1e-4 * t)) for t in TEMPS]
        forward = fit_slope.fit_slope(points)
        backward = fit_slope.fit_slope(list(reversed(points)))
        self.assertAlmostEqual(forward, backward, delta=1e-15)
        self.assertGreater(forward, 1.6e-3)

    def test_garbled_and_missing_input(self):
        print("fit_slope: garbled, missing and non-finite input must fail")
        with self.assertRaises(fit_slope.FitError):
            fit_slope.read_run("vptat_v = 0.4x\ndie_temp_c = 0\n", "garbled")
        with self.assertRaises(fit_slope.FitError):
            fit_slope.read_run("die_temp_c = 0\n", "no value")
        with self.assertRaises(fit_slope.FitError):
            fit_slope.read_run("vptat_v = nan\ndie_temp_c = 0\n", "nan")
        with self.assertRaises(fit_slope.FitError):
            fit_slope.read_run("vptat_v = -0.4\ndie_temp_c = 0\n", "negative")
        with self.assertRaises(fit_slope.FitError):
            fit_slope.fit_slope([(t, 1.65e-3 * (t + 273.15)) for t in TEMPS[:-1]])
        with self.assertRaises(fit_slope.FitError):
            fit_slope.fit_slope([])

    def test_command_writes_include(self):
        print("fit_slope: the command reads run folders and writes the include")
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            for temp in TEMPS:
                run = root / f"typical_temp_{temp:g}"
                run.mkdir()
                (run / "run.log").write_text(log_text(temp, 1.7e-3 * (temp + 273.15)))
            output = root / "slope.inc"
            self.assertEqual(fit_slope.main([str(root), "--output", str(output), "--name", "test"]), 0)
            self.assertIn(".param slope_v_per_k=1.700000e-03", output.read_text())
            # a run with another bench parameter is not part of the fit
            skewed = root / "typical_skew_1_temp_55"
            skewed.mkdir()
            (skewed / "run.log").write_text(log_text(55, 1.8e-3 * (55 + 273.15)))
            self.assertEqual(fit_slope.main([str(root), "--output", str(output), "--name", "test"]), 0)
            self.assertIn(".param slope_v_per_k=1.700000e-03", output.read_text())
            (root / "typical_temp_55" / "run.log").write_text("ngspice: Error\n")
            self.assertEqual(fit_slope.main([str(root), "--output", str(output)]), 1)


if __name__ == "__main__":
    unittest.main()

"""Tests of the model's measurement code and equations"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import molt_model  # noqa: E402
from model.ngspice_io import (OutputError, integrate_noise, largest_difference,  # noqa: E402
                              read_density, read_figures, read_model_card)

CASES = ROOT / "tests" / "cases"
KELVIN_PER_VOLT = 1 / 1.574353e-3


def core_figures(temp_c, ideality=1.02, emitter_ohm=40.0, heating_v=-40e-6):
    """core_char figures of a pair with known terms"""
    current = 5e-6 * (temp_c + 273.15) / 300.15
    vt_ln8 = molt_model.ideal_dvbe(temp_c)
    cool = ideality * vt_ln8 + 7 / 8 * emitter_ohm * current
    return {"dvbe_cool_v": cool, "dvbe_cool_2x_v": ideality * vt_ln8 + 7 / 8 * emitter_ohm * 2 * current,
            "dvbe_v": cool + heating_v, "current_a": current, "vbe_v": 0.7,
            "nf": 1.018, "tnf": 1.5e-4, "ver": 5.3, "re": 28.5}


class Figures(unittest.TestCase):
    def test_reads_each_figure(self):
        print("test: figures of a good log")
        text = "Doing analysis at TEMP = 27\nvptat_v = 0.4726\nvin_v = 3.9e-05\n"
        self.assertEqual(read_figures(text, ["vptat_v", "vin_v"], "log"), {"vptat_v": 0.4726, "vin_v": 3.9e-05})

    def test_measure_and_echo_of_one_figure(self):
        print("test: a measure line and its echo")
        text = "gain_db             =  7.361224e+01\ngain_db = 73.6122\n"
        self.assertEqual(read_figures(text, ["gain_db"], "log"), {"gain_db": 73.61224})

    def test_missing_garbled_repeated_and_failed_logs_fail(self):
        print("test: missing, garbled, repeated and failed logs")
        for text in ("vptat_v = 0.47\n", "vptat_v = 0.47\nvin_v = \n", "vptat_v = 0.47\nvin_v = nan\n",
                     "vptat_v = 0.47\nvin_v = 1e-6\nvin_v = 2e-6\n",
                     "Error: no such vector vin\nvptat_v = 0.47\nvin_v = 1e-6\n",
                     "doAnalyses: Too many iterations\nnoise simulation(s) aborted\nvptat_v = 0.47\nvin_v = 1e-6\n"):
            with self.assertRaises(OutputError, msg=text):
                read_figures(text, ["vptat_v", "vin_v"], "log")

    def test_model_card(self):
        print("test: showmod output")
        text = (CASES / "model_showmod.log").read_text()
        self.assertEqual(read_model_card(text, ["nf", "ver"], "log"), {"nf": 1.018, "ver": 5.3})
        with self.assertRaises(OutputError):
            read_model_card(text, ["nf", "vaf"], "log")
        with self.assertRaises(OutputError):
            read_model_card(text.replace("model   xq1", "mdl   xq1"), ["nf"], "log")


class Noise(unittest.TestCase):
    def write(self, rows):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("".join(f" {f:.10e}  {d:.10e} \n" for f, d in rows))
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_white_noise_over_a_band(self):
        print("test: white density of 100 nV/rtHz over 1 MHz")
        frequency = [10 ** (k / 10) for k in range(0, 91)]
        path = self.write([(f, 100e-9) for f in frequency])
        rows = read_density(path)
        self.assertAlmostEqual(integrate_noise(*rows, 1.0, 1.0e6) * 1e6, 100.0, delta=0.1)
        self.assertAlmostEqual(integrate_noise(*rows, 2.5e5, 1.0e6) * 1e6, 86.6, delta=0.1)

    def test_flicker_noise_per_decade(self):
        print("test: 1/f density gives equal power per decade")
        frequency = [10 ** (k / 20) for k in range(0, 121)]
        rows = [(f, 1e-6 / math.sqrt(f)) for f in frequency]
        path = self.write(rows)
        one = integrate_noise(*read_density(path), 10.0, 100.0)
        two = integrate_noise(*read_density(path), 10.0, 1000.0)
        self.assertAlmostEqual(one * 1e6, math.sqrt(math.log(10)), delta=0.01)
        self.assertAlmostEqual(two / one, math.sqrt(2), delta=0.01)

    def test_band_outside_or_bad_file_fails(self):
        print("test: band outside the analysis, garbled and missing files")
        path = self.write([(1.0, 1e-7), (10.0, 1e-7)])
        with self.assertRaises(OutputError):
            integrate_noise(*read_density(path), 1.0, 100.0)
        with self.assertRaises(OutputError):
            integrate_noise(*read_density(path), 5.0, 2.0)
        with self.assertRaises(OutputError):
            read_density(CASES / "model_noise_garbled.txt")
        with self.assertRaises(OutputError):
            read_density(self.write([(10.0, 1e-7), (1.0, 1e-7)]))
        with self.assertRaises(OutputError):
            read_density(CASES / "no_such_density.txt")


class Worst(unittest.TestCase):
    def test_largest_difference_in_both_orders(self):
        print("test: largest difference, both orders")
        self.assertEqual(largest_difference([0.1, 0.5, -0.2], [0.0, 0.1, 0.2]), (1, 0.4))
        self.assertEqual(largest_difference([0.1, -0.2, 0.5], [0.0, 0.2, 0.1]), (1, -0.4))
        index, value = largest_difference([0.0, 0.1, 0.2], [0.1, 0.5, -0.2])
        self.assertEqual(index, 1)
        self.assertAlmostEqual(value, -0.4)
        with self.assertRaises(OutputError):
            largest_difference([0.1], [0.1, 0.2])


class Bipolar(unittest.TestCase):
    def test_terms_of_a_known_pair(self):
        print("test: ideality, emitter resistance and self-heating recovered")
        for temp in (0.0, 105.0):
            core = core_figures(temp)
            self.assertAlmostEqual(molt_model.emitter_resistance(core), 40.0, places=6)
            self.assertAlmostEqual(molt_model.apparent_ideality(core, temp), 1.02, places=9)
            self.assertAlmostEqual(molt_model.self_heating(core), -40e-6, places=12)

    def test_reverse_early_share(self):
        print("test: reverse Early share against nf(T)")
        core = core_figures(27.0, ideality=1.018 * 1.005)
        self.assertAlmostEqual(molt_model.reverse_early_share(core, 27.0), 0.005, places=9)
        core = core_figures(105.0, ideality=1.018 * (1 + 1.5e-4 * 78))
        self.assertAlmostEqual(molt_model.reverse_early_share(core, 105.0), 0.0, places=9)

    def test_core_current_through_re(self):
        print("test: Re lowers the effective R1 by (7/8) Re")
        core = core_figures(27.0, heating_v=0.0)
        closed = {"r1_ohm": 10.0e3}
        self.assertAlmostEqual(molt_model.effective_r1(core, closed), 10.0e3 - 35.0, places=6)
        current = molt_model.core_current(core, closed, 27.0, 0.0)
        self.assertAlmostEqual(current * (10.0e3 - 35.0), 1.02 * molt_model.ideal_dvbe(27.0), places=12)


class Search(unittest.TestCase):
    def test_codes_worked_by_hand(self):
        print("test: search codes")
        step = 120e-6
        self.assertEqual(molt_model.sar_code(-25.9e-6, step), 63)
        self.assertEqual(molt_model.sar_code(-120.6e-6, step), 62)
        self.assertEqual(molt_model.sar_code(+10e-6, step), 64)
        self.assertEqual(molt_model.sar_code(+250e-6, step), 66)
        self.assertEqual(molt_model.sar_code(+1.0, step), 127)
        self.assertEqual(molt_model.sar_code(-1.0, step), 0)
        for threshold in (-25.9e-6, -120.6e-6, 10e-6, 250e-6):
            code = molt_model.sar_code(threshold, step)
            residual = molt_model.search_residual(threshold, step, code)
            self.assertTrue(0 < residual <= step, (threshold, residual))


class Output(unittest.TestCase):
    def blocks(self, temp_c, input_v):
        core = core_figures(temp_c, ideality=1.0, emitter_ohm=0.0, heating_v=0.0)
        vt_ln8 = molt_model.ideal_dvbe(temp_c)
        r1, rout = 10.4e3, 86.0e3
        current = vt_ln8 / r1
        closed = {"vptat_v": rout * current, "vr1_v": vt_ln8, "r1_ohm": r1, "rout_ohm": rout,
                  "ictat_a": 0.0, "dvbe_v": vt_ln8, "vin_v": input_v}
        comparator = {"threshold_uv": 10.0, "dac_step_mv": 0.12, "balance_64_uv": 0.0}
        return {"core": core, "comparator": comparator, "closed": closed,
                "gain": {"offset_uv": 0.0, "gain_db": 70.0}}

    def test_ideal_sensor_reads_true(self):
        print("test: ideal pair with a matched slope reads the die temperature")
        slope = 86.0e3 / 10.4e3 * molt_model.ideal_dvbe(0.0) / 273.15
        for temp in (0.0, 55.0, 105.0):
            result = molt_model.temperature_error(self.blocks(temp, 0.0), temp, slope)
            self.assertAlmostEqual(result["error_c"], 0.0, places=9)
            self.assertAlmostEqual(sum(result["terms_c"].values()), result["error_c"], places=9)

    def test_input_error_sign_and_size(self):
        print("test: +0.1 mV at the input reads warmer by T dV/dVbe")
        slope = 86.0e3 / 10.4e3 * molt_model.ideal_dvbe(0.0) / 273.15
        temp = 105.0
        result = molt_model.temperature_error(self.blocks(temp, 0.1e-3), temp, slope)
        expected = (temp + 273.15) * 0.1e-3 / molt_model.ideal_dvbe(temp)
        self.assertAlmostEqual(result["error_c"], expected, places=6)
        self.assertGreater(result["error_c"], 0.5)
        self.assertAlmostEqual(sum(result["terms_c"].values()), result["error_c"], places=9)

    def test_noise_to_temperature(self):
        print("test: 1.574353 mV rms reads 1 C rms")
        self.assertAlmostEqual(molt_model.noise_temperature(1.574353e-3, 1.574353e-3), 1.0)
        self.assertAlmostEqual(molt_model.noise_temperature(100e-6, 1.574353e-3), 100e-6 * KELVIN_PER_VOLT)


if __name__ == "__main__":
    unittest.main()

"""Dry runs of the README's make commands on a tree without a build folder."""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
POINT = ["CORNER=ss", "VDD=1.08", "T=0"]
COSIM = "ngspice vlnggen"
LAYOUT = ["layout/molt_amp.tcl", "layout/extblock.py"]


def clean_copy(folder):
    """Copy the project without its build folder, as a fresh clone has it."""
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    if (pathlib.Path(folder) / "build").exists():
        raise AssertionError("the copy holds a build folder")


def make(folder, *args):
    # Drop the flags of an outer make, for example make test's own, so the
    # dry run sees exactly these arguments.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("PYTHON_EXE", "python3")
    return subprocess.run(["make", "--no-print-directory", *args], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)


class DryRunTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.temp = tempfile.TemporaryDirectory()
        cls.tree = pathlib.Path(cls.temp.name) / "molt"
        clean_copy(cls.tree)
        (cls.tree / "old_run" / "spec" / "sensor").mkdir(parents=True)

    @classmethod
    def tearDownClass(cls):
        cls.temp.cleanup()

    def dry_run(self, *args):
        done = make(self.tree, "-n", *args)
        self.assertEqual(done.returncode, 0, f"make -n {' '.join(args)} failed:\n{done.stdout}{done.stderr}")
        self.assertTrue(done.stdout.strip(), f"make -n {' '.join(args)} printed nothing")
        return done.stdout

    def assert_in_order(self, text, steps, command):
        """Each step appears in the dry run after the one before it."""
        at = 0
        for step in steps:
            found = text.find(step, at)
            self.assertGreaterEqual(found, 0, f"{command}: no '{step}' after offset {at} in its dry run:\n{text}")
            at = found + len(step)

    def test_bench(self):
        print("make: bench builds the cosim library and the layout, then runs every bench and the summary")
        text = self.dry_run("bench", *POINT, "JOBS=2")
        self.assert_in_order(text, [
            COSIM, *LAYOUT, "for bench in sensor gain loop startup",
            "signoff sim signoff/molt.toml $bench --corner slow --at vdd=1.08 --at temp=0",
            "--samples 0 -j 2 --out build/bench/$bench",
            "scripts/bench_summary.py build/bench sensor gain loop startup"], "make bench")

    def test_mc(self):
        print("make: mc builds the cosim library and the layout, then runs 20 samples and lists them")
        text = self.dry_run("mc", *POINT, "JOBS=2")
        self.assert_in_order(text, [
            COSIM, *LAYOUT, "scripts/progress.py build/mc sensor offset_pass 21",
            "signoff sim signoff/molt.toml sensor --corner slow --at vdd=1.08 --at temp=0",
            "--samples 20 -j 2 --out build/mc", "kill $watcher", "build/mc/spec/sensor/*_sample_*/run.log"], "make mc")

    def test_layout_then_extract(self):
        print("make: extract draws the layout first")
        text = self.dry_run("extract")
        self.assert_in_order(text, [*LAYOUT, "signoff extract signoff/molt_amp.toml molt_amp"], "make extract")

    def test_model(self):
        print("make: model runs the model bench, then both sample runs, then the spread")
        text = self.dry_run("model", "JOBS=2")
        self.assert_in_order(text, [
            COSIM, *LAYOUT,
            "for corner in typical slow fast",
            "scripts/progress.py build/model/sim/$corner model agreement_c 1 --log command.log --echo model:",
            "signoff sim signoff/molt.toml model --corner $corner --samples 0 -j 2 --out build/model/sim/$corner",
            "model/records.py --sim build/model/sim",
            "scripts/progress.py build/model/samples-slow sensor offset_pass 21",
            "signoff sim signoff/molt.toml sensor --corner slow",
            "--samples 20 -j 2 --out build/model/samples-slow",
            "signoff sim signoff/molt.toml sensor --corner typical",
            "--samples 20 -j 2 --out build/model/samples-typical",
            "model/spread.py --slow-samples build/model/samples-slow --typical-samples build/model/samples-typical",
            "--jobs 2"], "make model")

    def test_datasheet_stops_without_whole_run(self):
        print("make: datasheet stops at once and names make test when no whole run exists")
        done = make(self.tree, "-n", "datasheet")
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("build/signoff/molt holds no whole run of signoff/molt.toml; make test makes it", done.stdout)
        self.assertIn("build/model/spread.json is missing; make model makes it", done.stdout)
        self.assertIn("stops before any simulation", done.stderr)
        self.assertNotIn("signoff sim", done.stdout)
        self.assertNotIn(COSIM, done.stdout)

    def test_model_spread_stops_without_whole_run(self):
        print("make: model-spread stops before the layout when RUN holds no whole run")
        done = make(self.tree, "-n", "model-spread", "RUN=build/signoff/molt")
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("build/signoff/molt holds no sensor runs of a whole signoff run", done.stderr)
        self.assertNotIn("layout/molt_amp.tcl", done.stdout)

    def test_bad_point_stops(self):
        print("make: bench and mc refuse a point outside the specification, and every target a bad JOBS, before building anything")
        cases = [
            (["bench", "CORNER=nokit"], "unknown corner nokit"),
            (["bench", "VDD=2"], "VDD=2 V is outside"),
            (["bench", "T=abc"], "T=abc is not a number"),
            (["bench", "T=-40"], "T=-40 C is outside"),
            (["mc", "CORNER=nokit"], "unknown corner nokit"),
            (["mc", "VDD=1.5"], "VDD=1.5 V is outside"),
            (["mc", "T=abc"], "T=abc is not a number"),
            (["mc", "NPN_MISMATCH=2"], "NPN_MISMATCH and RES_MISMATCH must each be 0 or 1"),
            (["bench", "JOBS=abc"], "JOBS must be a number of cores, not 'abc'"),
            (["model", "JOBS=0"], "JOBS must be a number of cores, not '0'"),
        ]
        for args, message in cases:
            done = make(self.tree, "-n", *args)
            self.assertNotEqual(done.returncode, 0, f"make -n {' '.join(args)} ran:\n{done.stdout}")
            self.assertIn(message, done.stderr)
            self.assertNotIn(COSIM, done.stdout)

    def test_readme_commands(self):
        print("make: every make command of the README's Getting started dry-runs")
        readme = (ROOT / "README.md").read_text()
        section = re.search(r"(?ms)^## Getting started\n(.*?)^## ", readme)
        self.assertIsNotNone(section, "README.md has no Getting started section")
        commands = set(re.findall(r"`make ([a-z][a-z-]*(?: [A-Z_]+=[^ `]+)*)`", section[1]))

        # add the lines of the command block
        for block in re.findall(r"(?ms)^```\n(.*?)^```", section[1]):
            for line in block.splitlines():
                for part in line.split("#")[0].split("&&"):
                    if part.strip().startswith("make "):
                        commands.add(part.strip()[len("make "):])
        commands = sorted(commands)
        self.assertIn("bench CORNER=ss VDD=1.08 T=0", commands)
        for command in commands:
            words = command.split()
            if words[0] == "datasheet":
                continue
            words = [word.replace("=DIR", f"={self.tree / 'old_run'}") for word in words]
            print(f"make: dry run of make {command}")
            self.dry_run(*words)


if __name__ == "__main__":
    unittest.main()

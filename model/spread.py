#!/usr/bin/env python3
"""MOLT mismatch spread"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ngspice_io  # noqa: E402
from model.molt_model import sar_search  # noqa: E402

CONFIG = "signoff/molt.toml"
SLOPE_FILE = ROOT / "benches" / "slope.inc"
KIT_MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"

CODE_BITS = 7
MID_CODE = 64
LIMIT_MV = 0.3
SAMPLES = 20
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
ZERO_C = 273.15

# Proposed npn13G2 local mismatch, from the IHP Open PDK tracker item "HBT:
# General update mismatch parameter" (the defect itself is filed there as "HBT
# local mismatch is not Pelgrom-scaled"). Each sigma is divided by sqrt(m*Nx).
HBT_SCALED_IS = 0.038
HBT_SCALED_IB = 0.13

class SpreadError(Exception):
    pass


def say(message):
    print(f"spread: {message}", flush=True)


# ngspice logs

def read_figures(text, names, source):
    """The named figures of a log, each a finite number."""
    try:
        return ngspice_io.read_figures(text, names, source)
    except ngspice_io.OutputError as error:
        raise SpreadError(str(error)) from None


def read_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: no such log")
    return read_figures(path.read_text(errors="replace"), names, str(path))


def sample_figures(run, stem, names):
    """One figure set for each of the 20 fixed-seed samples of a whole run."""
    folder = Path(run) / "spec" / "sensor"
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no sensor runs; give RUN=DIR of a whole signoff run")
    samples = []
    for index in range(1, SAMPLES + 1):
        samples.append(read_log(folder / f"{stem}_sample_{index}" / "run.log", names))
    return samples


def sim_sample_figures(out, names):
    """One figure set for each of the 20 samples of a signoff sim of the sensor bench at one point."""
    folder = Path(out) / "spec" / "sensor"
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no sensor runs; make model runs them")
    samples = []
    for index in range(1, SAMPLES + 1):
        logs = sorted(folder.glob(f"*_sample_{index}/run.log"))
        if len(logs) != 1:
            raise SpreadError(f"{folder}: {len(logs)} run logs of sample {index}, not one")
        samples.append(read_log(logs[0], names))
    return samples


# kit mismatch parameters

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpreadError("PDK_ROOT is not set")
    folder = Path(root) / KIT_MODELS
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no kit model folder")
    return folder


def read_params(text, names, source):
    """Values of .param lines (name = number), each defined exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*({ngspice_io.NUMBER.pattern})\s*$", text)
        if len(found) != 1:
            raise SpreadError(f"{source}: {name} is defined {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def subckt_body(text, name, source):
    match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends", text)
    if not match:
        raise SpreadError(f"{source}: no subcircuit {name}")
    return match[0]


def read_mos_mismatch(text, source):
    """delvto and factuo per sqrt(um2), dw and dl in um, of both sg13_lv devices."""
    mos = {}
    for kind in ("nmos", "pmos"):
        names = [f"sg13g2_lv_{kind}_{part}_mm" for part in ("delvto", "factuo", "dw", "dl")]
        values = read_params(text, names, source)
        mos[kind] = {"delvto_v": values[names[0]], "factuo": values[names[1]],
                     "dw_um": values[names[2]] * 1e6, "dl_um": values[names[3]] * 1e6}
    return mos


def read_rppd_mismatch(text, source):
    """smm_rsh (%), smm_w and smm_l (um^1.5) of the rppd model."""
    body = subckt_body(text, "rppd", source)
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        found = re.findall(rf"(?im)^\s*\+\s*{name}\s*=\s*({ngspice_io.NUMBER.pattern})", body)
        if len(found) != 1:
            raise SpreadError(f"{source}: rppd {name} is given {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def read_hbt_area_sigma(text, source):
    """Relative sigma of the area that the npn13G2 model draws for each instance."""
    body = subckt_body(text, "npn13G2", source)
    found = re.findall(rf"(?i)qarea\s*=\s*'agauss\(\s*1\s*,\s*({ngspice_io.NUMBER.pattern})\s*,", body)
    if len(found) != 1:
        raise SpreadError(f"{source}: npn13G2 qarea agauss is given {len(found)} times, not once")
    return float(found[0])


def kit_mismatch():
    folder = kit_models()
    files = {"mos": folder / "sg13g2_moslv_mismatch.lib", "rppd": folder / "resistors_mod_mismatch.lib",
             "hbt": folder / "sg13g2_hbt_mod_mismatch.lib"}
    for path in files.values():
        if not path.is_file():
            raise SpreadError(f"{path}: no such kit model file")
    return {"mos": read_mos_mismatch(files["mos"].read_text(errors="replace"), str(files["mos"])),
            "rppd": read_rppd_mismatch(files["rppd"].read_text(errors="replace"), str(files["rppd"])),
            "hbt_area": read_hbt_area_sigma(files["hbt"].read_text(errors="replace"), str(files["hbt"]))}


# device sigmas

def mos_current_sigma(mos, width_um, length_um, gm_over_id):
    """Relative sigma of a MOS drain current at fixed terminal voltages.

    delvto and factuo scale as 1/sqrt(W L) with W the total width, dw and dl
    are absolute (the kit's mismatch MOS subcircuits).
    """
    area = width_um * length_um
    vth = gm_over_id * mos["delvto_v"] / math.sqrt(area)
    mobility = mos["factuo"] / math.sqrt(area)
    return math.sqrt(vth ** 2 + mobility ** 2 + (mos["dw_um"] / width_um) ** 2 + (mos["dl_um"] / length_um) ** 2)


def rppd_sigma(rppd, width_um, length_um):
    """Relative sigma of one rppd unit.

    R3-CMC scales the sheet term by 1/sqrt(W L), the width term by 1/sqrt(L)
    and the length term by 1/sqrt(W), in um (its Verilog-A source, mismatch
    section).
    """
    sheet = 0.01 * rppd["smm_rsh"] / math.sqrt(width_um * length_um)
    width = rppd["smm_w"] / math.sqrt(length_um) / width_um
    length = rppd["smm_l"] / math.sqrt(width_um) / length_um
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


# SAR search

def read_slope(path=SLOPE_FILE):
    try:
        return ngspice_io.read_slope(path)
    except ngspice_io.OutputError as error:
        raise SpreadError(str(error)) from None


def reading_k(ptat_v, slope_v_per_k):
    """Absolute temperature that the sensor reads from V(ptat_out)."""
    return ptat_v / slope_v_per_k


def ratio_to_c(error, ptat_v, slope_v_per_k):
    """Reading error of a relative error of the PTAT gain."""
    return error * reading_k(ptat_v, slope_v_per_k)


def offset_to_c(offset_v, ptat_v, slope_v_per_k):
    """Reading error of an input offset in series with delta-Vbe (kT/q ln 8)."""
    temp_k = reading_k(ptat_v, slope_v_per_k)
    return temp_k * offset_v / (BOLTZMANN_OVER_Q * temp_k * math.log(8))


def sigma_about_mean(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SpreadError("a spread needs at least two values")
    return float(np.std(values, ddof=1))


def largest_magnitude(values):
    """The value of largest magnitude, keeping its sign."""
    if len(values) == 0:
        raise SpreadError("no values to pick from")
    return max(values, key=abs)


# block runs

OP_FIGURES = [
    "die_temp_c", "vdd_v", "ptat_v", "va_vb_v", "r1_v", "mpb_rs_v", "trim_ve_v",
    *[f"{device}_{part}" for device in ("m1", "m2", "m3", "m4", "m6", "mr") for part in ("ids", "gm", "gds")],
    *[f"{device}_{part}" for device in ("m7", "mrn", "dac_unit", "mpa", "mpb", "mpout", "trim_pc", "trim_px1",
                                        "trim_px4", "trim_pa", "trim_pb", "trim_na", "trim_nb")
      for part in ("ids", "gm")],
    "q1_ic", "q1_ib",
    *[f"cal_{device}_{part}" for device in ("m1", "m2", "m4", "m8") for part in ("ids", "gm", "gds")],
    "cal_m9_ids", "cal_m9_gm",
]


def run_log(out, bench):
    """The one run.log that a signoff sim of one point wrote."""
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise SpreadError(f"{out}: {len(logs)} run logs for {bench}, not one")
    return logs[0]


def signoff_sim(bench, corner, temp_c, out, schematic=False):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp_c:g}",
               "--samples", "0", "-j", "1", "--out", out]
    if schematic:
        command.append("--schematic")
    say(f"start {' '.join(command)}")
    started = time.monotonic()
    with open(ROOT / f"{out}.log", "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    # A row of the bench that misses its limit at this point exits 1 and still
    # leaves its figures, which are checked where they are read.
    if done.returncode not in (0, 1):
        raise SpreadError(f"{' '.join(command)} exited with {done.returncode}; see {out}.log")
    say(f"done {bench} at {corner}, {temp_c:g} C in {time.monotonic() - started:.0f} s ({out})")
    return run_log(out, bench)


def run_blocks(prefix, reuse, jobs=3):
    """The block runs that the model reads, at most jobs at once."""
    runs = {
        "comparator": ("comparator", "slow", 0, f"{prefix}-comparator", False),
        "gain": ("gain", "slow", 0, f"{prefix}-gain", False),
        "op_slow": ("spread_op", "slow", 0, f"{prefix}-op-slow", True),
        "op_typical": ("spread_op", "typical", 105, f"{prefix}-op-typical", True),
    }
    logs, errors = {}, []
    if reuse:
        for key, (bench, _, _, out, _) in runs.items():
            logs[key] = run_log(out, bench)
            say(f"reuse {logs[key].relative_to(ROOT)}")
        return logs

    # longest run first, then the others as cores free up
    waiting = ["comparator", "gain", "op_typical", "op_slow"]
    lock = threading.Lock()

    def worker():
        while not errors:
            with lock:
                if not waiting:
                    return
                key = waiting.pop(0)
            try:
                logs[key] = signoff_sim(*runs[key])
            except SpreadError as error:
                errors.append(str(error))
                return

    threads = [threading.Thread(target=worker) for _ in range(min(jobs, len(waiting)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise SpreadError("; ".join(errors))
    return logs


# offset spread at slow

def draw_gaussian(rng, sigma, size):
    return rng.standard_normal(size) * sigma


def offset_spread(comparator, gain, op, kit, draws, seed):
    """Residual offsets after the SAR search, one for each mismatch draw.

    The input during calibration is 0, and comp is high while the threshold
    thr(c) = thr(64) + (64 - c) step lies above it, so the search ends on the
    largest code with a positive threshold. The closed loop then holds
    V_cl(64) + (64 - c) step. Mismatch of the pair, the load and the DAC moves
    both alike. Each stage after the first moves only its own, through the
    level that it needs on y over the first stage's gain.
    """
    mos_n, mos_p = kit["mos"]["nmos"], kit["mos"]["pmos"]
    thr0 = comparator["threshold_uv"] * 1e-3
    step = comparator["dac_step_mv"]
    closed0 = gain["offset_uv"] * 1e-3

    # per-device current sigmas at the slow operating point
    def ratio(name, prefix=""):
        return op[f"{prefix}{name}_gm"] / abs(op[f"{prefix}{name}_ids"])

    sigma = {
        "m1": mos_current_sigma(mos_n, 10, 3, ratio("m1")),
        "m2": mos_current_sigma(mos_n, 10, 3, ratio("m2")),
        "m3": mos_current_sigma(mos_p, 20, 2, ratio("m3")),
        "m4": mos_current_sigma(mos_p, 20, 2, ratio("m4")),
        "m6": mos_current_sigma(mos_p, 64, 0.5, ratio("m6")),
        "m7": mos_current_sigma(mos_n, 16, 1, ratio("m7")),
        "mr": mos_current_sigma(mos_p, 8, 0.5, ratio("mr")),
        "mrn": mos_current_sigma(mos_n, 2, 1, ratio("mrn")),
        "m8": mos_current_sigma(mos_p, 16, 0.5, ratio("m8", "cal_")),
        "m9": mos_current_sigma(mos_n, 4, 1, ratio("m9", "cal_")),
        "dac_unit": mos_current_sigma(mos_p, 0.5, 4, ratio("dac_unit")),
        "dac_diode": mos_current_sigma(mos_p, 35, 4, ratio("dac_unit")),
    }

    # input-referred weights, mV for a relative current error of 1
    pair_mv = 1e3 * abs(op["m2_ids"]) / op["m2_gm"]
    gain_first = op["m2_gm"] / (op["m2_gds"] + op["m4_gds"])
    gain_first_cal = op["cal_m2_gm"] / (op["cal_m2_gds"] + op["cal_m4_gds"])
    output_mv = 1e3 / ratio("m6") / gain_first
    comparator_mv = 1e3 / ratio("m8", "cal_") / gain_first_cal

    rng = np.random.default_rng(seed)
    units = {bit: rng.standard_normal((draws, 2 ** bit)) * sigma["dac_unit"] for bit in range(CODE_BITS)}
    group = np.stack([units[bit].sum(axis=1) for bit in range(CODE_BITS)], axis=1)
    half = draw_gaussian(rng, sigma["dac_unit"], draws)
    scale = draw_gaussian(rng, sigma["dac_diode"], draws)
    device = {name: draw_gaussian(rng, sigma[name], draws)
              for name in ("m1", "m2", "m3", "m4", "m6", "m7", "mr", "mrn", "m8", "m9")}

    # shared by the comparator and the closed loop
    shared = pair_mv * (device["m2"] - device["m1"]) + pair_mv * (device["m4"] - device["m3"])
    closed_only = output_mv * (device["m6"] - device["mr"] - device["m7"] + device["mrn"])
    comparator_only = comparator_mv * (device["m8"] - device["mr"] - device["m9"] + device["mrn"]) \
        + 0.5 * step * (half + scale)

    def dac_error(index, code):
        signs = np.array([1.0 if (code >> bit) & 1 else -1.0 for bit in range(CODE_BITS)])
        return -0.5 * step * (signs @ group[index] + scale[index] * (2 * code - 2 ** CODE_BITS + 1))

    offsets = np.empty(draws)
    codes = np.empty(draws, dtype=int)
    for index in range(draws):
        def threshold(code):
            return thr0 + (MID_CODE - code) * step + shared[index] + dac_error(index, code) + comparator_only[index]
        code = sar_search(lambda trial: threshold(trial) > 0)
        codes[index] = code
        offsets[index] = closed0 + (MID_CODE - code) * step + shared[index] + dac_error(index, code) \
            + closed_only[index]

    # terms alone, for the report
    terms = {
        "input pair": pair_mv * math.hypot(sigma["m1"], sigma["m2"]),
        "mirror load": pair_mv * math.hypot(sigma["m3"], sigma["m4"]),
        "output stage against replica": output_mv * math.sqrt(
            sigma["m6"] ** 2 + sigma["mr"] ** 2 + sigma["m7"] ** 2 + sigma["mrn"] ** 2),
        "comparator stage against replica": comparator_mv * math.sqrt(
            sigma["m8"] ** 2 + sigma["mr"] ** 2 + sigma["m9"] ** 2 + sigma["mrn"] ** 2),
        "dac at code 64": 0.5 * step * sigma["dac_unit"] * math.sqrt(2 ** CODE_BITS - 1),
    }
    nominal = sar_search(lambda trial: thr0 + (MID_CODE - trial) * step > 0)
    return {
        "offsets_mv": offsets, "codes": codes, "terms_mv": terms, "sigma": sigma,
        "nominal_code": nominal, "nominal_offset_mv": closed0 + (MID_CODE - nominal) * step,
        "threshold_mv": thr0, "step_mv": step, "closed_mv": closed0,
        "gain_first": gain_first, "gain_first_cal": gain_first_cal,
    }


# output spread at typical, 105 C

def hbt_vbe_draws(rng, model, beta, count, draws):
    """Vbe shifts over VT of diode-connected npn13G2 instances at a fixed emitter current."""
    if model["kind"] == "area":
        return -rng.standard_normal((draws, count)) * model["area"]
    saturation = rng.standard_normal((draws, count)) * model["is"]
    base = rng.standard_normal((draws, count)) * model["ib"]
    return -(beta * saturation + base) / (beta + 1)


def output_spread(op, kit, slope, draws, seed):
    mos_n, mos_p = kit["mos"]["nmos"], kit["mos"]["pmos"]
    rppd = kit["rppd"]
    rng = np.random.default_rng(seed)
    thermal_v = BOLTZMANN_OVER_Q * (op["die_temp_c"] + ZERO_C)
    log_ratio = op["r1_v"] / thermal_v
    share = abs(op["trim_px4_ids"]) / (abs(op["trim_px4_ids"]) + abs(op["mpout_ids"]))
    temp_k = reading_k(op["ptat_v"], slope)

    # mirror devices over their degeneration
    def mirror(name):
        current = abs(op[f"{name}_ids"])
        loop = op[f"{name}_gm"] * op["mpb_rs_v"] / current
        own = rng.standard_normal(draws) * mos_current_sigma(mos_p, 48, 3, op[f"{name}_gm"] / current)
        resistor = rng.standard_normal((draws, 4)).mean(axis=1) * rppd_sigma(rppd, 2, 40)
        return own / (1 + loop), -resistor * loop / (1 + loop)

    mpa_mos, mpa_res = mirror("mpa")
    mpb_mos, mpb_res = mirror("mpb")
    mpout_mos, mpout_res = mirror("mpout")
    mirror_mos = (mpout_mos - mpb_mos) + (mpa_mos - mpb_mos) / log_ratio
    mirror_res = (mpout_res - mpb_res) + (mpa_res - mpb_res) / log_ratio

    # R_out against R1
    unit = rppd_sigma(rppd, 2, 20)
    r_out = rng.standard_normal((draws, 33)).mean(axis=1) * unit
    r_one = rng.standard_normal((draws, 4)).mean(axis=1) * unit

    # Vbe share: copy of xpc, Vbe/R resistor and follower offset
    copy_ratio = op["trim_pc_gm"] / abs(op["trim_pc_ids"])
    stack = rng.standard_normal((draws, 4)).mean(axis=1) * mos_current_sigma(mos_p, 9, 2, copy_ratio)
    source = rng.standard_normal(draws) * mos_current_sigma(mos_p, 10, 2, copy_ratio)
    r_vbe = rng.standard_normal((draws, 14)).mean(axis=1) * rppd_sigma(rppd, 0.5, 100)
    follower = {}
    for name, mos, width, length in (("trim_na", mos_n, 2, 2), ("trim_nb", mos_n, 2, 2),
                                     ("trim_pa", mos_p, 2, 2), ("trim_pb", mos_p, 2, 2)):
        ratio = op[f"{name}_gm"] / abs(op[f"{name}_ids"])
        follower[name] = rng.standard_normal(draws) * mos_current_sigma(mos, width, length, ratio)
    follower_v = abs(op["trim_na_ids"]) / op["trim_na_gm"] * (
        follower["trim_na"] - follower["trim_nb"] + follower["trim_pa"] - follower["trim_pb"])
    share_mos = stack - source + follower_v / op["trim_ve_v"]

    # npn13G2 pair and trim-bias diode, both mismatch models
    beta = op["q1_ic"] / op["q1_ib"]
    models = {"kit": {"kind": "area", "area": kit["hbt_area"]},
              "scaled": {"kind": "scaled", "is": HBT_SCALED_IS, "ib": HBT_SCALED_IB}}
    npn = {}
    for label, model in models.items():
        pair = hbt_vbe_draws(rng, model, beta, 9, draws)
        diode = hbt_vbe_draws(rng, model, beta, 1, draws)[:, 0]
        core = (pair[:, 0] - pair[:, 1:].mean(axis=1)) / log_ratio
        npn[label] = {"pair": (1 - share) * core, "diode": share * diode * thermal_v / op["trim_ve_v"]}

    # fractional errors of V(ptat_out)
    fractions = {
        "mirror Mp_a, Mp_b, Mp_out (MOS)": (1 - share) * mirror_mos,
        "mirror degeneration (rppd)": (1 - share) * mirror_res,
        "R_out/R1 (rppd)": r_out - (1 - share) * r_one,
        "Vbe share, MOS": share * share_mos,
        "Vbe share, Vbe/R resistor (rppd)": -share * r_vbe,
        "npn13G2 Q1 against Q8, kit": npn["kit"]["pair"],
        "npn13G2 trim-bias diode, kit": npn["kit"]["diode"],
        "npn13G2 Q1 against Q8, scaled": npn["scaled"]["pair"],
        "npn13G2 trim-bias diode, scaled": npn["scaled"]["diode"],
    }
    errors_c = {name: ratio_to_c(value, op["ptat_v"], slope) for name, value in fractions.items()}
    mos_resistor = sum(value for name, value in errors_c.items() if "npn13G2" not in name)
    npn_kit = errors_c["npn13G2 Q1 against Q8, kit"] + errors_c["npn13G2 trim-bias diode, kit"]
    npn_scaled = errors_c["npn13G2 Q1 against Q8, scaled"] + errors_c["npn13G2 trim-bias diode, scaled"]
    return {
        "terms_c": {name: sigma_about_mean(value) for name, value in errors_c.items()},
        "mos_resistor_c": mos_resistor, "npn_kit_c": npn_kit, "npn_scaled_c": npn_scaled,
        "share": share, "log_ratio": log_ratio, "beta": beta, "temp_k": temp_k,
        "rppd_unit": unit,
    }


# report

def histogram(values, width_mv=0.05):
    low = math.floor(float(np.min(values)) / width_mv) * width_mv
    high = math.ceil(float(np.max(values)) / width_mv) * width_mv
    if high <= low:
        high = low + width_mv
    bins = int(round((high - low) / width_mv))
    edges = [round(low + width_mv * index, 6) for index in range(bins + 1)]
    counts, _ = np.histogram(values, bins=edges)
    return edges, [int(count) for count in counts]


def bar(count, largest, width=40):
    return "#" * int(round(width * count / largest)) if largest else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="MOLT mismatch spread of the residual offset and the output")
    parser.add_argument("--run", help="folder of a whole signoff run with its mismatch samples")
    parser.add_argument("--slow-samples", help="signoff sim folder of 20 sensor samples at slow, 0 C, in place of --run")
    parser.add_argument("--typical-samples",
                        help="signoff sim folder of 20 sensor samples at typical, 105 C, npn mismatch off, in place of --run")
    parser.add_argument("--out", default="build/model/spread.json")
    parser.add_argument("--prefix", default="build/signoff/spread", help="stem of the block run folders")
    parser.add_argument("--jobs", type=int, default=3, help="block runs at once")
    parser.add_argument("--draws", type=int, default=5000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--reuse", action="store_true", help="read the block runs of an earlier call")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        if args.draws < 2:
            raise SpreadError("--draws must be at least 2")
        if args.jobs < 1:
            raise SpreadError("--jobs must be at least 1")
        if bool(args.run) == bool(args.slow_samples or args.typical_samples) \
                or not args.run and not (args.slow_samples and args.typical_samples):
            raise SpreadError("give either --run or both --slow-samples and --typical-samples")

        # transistor samples first, so that a wrong folder stops at once
        if args.run:
            say(f"read the mismatch samples of {args.run}")
            slow_samples = sample_figures(args.run, "slow", ["offset_mv", "code"])
            typical_samples = sample_figures(args.run, "typical_npn_mismatch_0_temp_105",
                                             ["temp_error_c", "offset_mv"])
            transistors = args.run
        else:
            say(f"read the mismatch samples of {args.slow_samples} and {args.typical_samples}")
            slow_samples = sim_sample_figures(args.slow_samples, ["offset_mv", "code"])
            typical_samples = sim_sample_figures(args.typical_samples, ["temp_error_c", "offset_mv"])
            transistors = f"{args.slow_samples} and {args.typical_samples}"

        say("read the kit's mismatch parameters")
        kit = kit_mismatch()
        slope = read_slope()

        # block runs
        logs = run_blocks(args.prefix, args.reuse, args.jobs)
        comparator = read_log(logs["comparator"], ["threshold_uv", "dac_step_mv"])
        gain = read_log(logs["gain"], ["offset_uv"])
        op_slow = read_log(logs["op_slow"], OP_FIGURES)
        op_typical = read_log(logs["op_typical"], OP_FIGURES)
        for op, temp_c, name in ((op_slow, 0, "op_slow"), (op_typical, 105, "op_typical")):
            if abs(op["die_temp_c"] - temp_c) > 0.01:
                raise SpreadError(f"{logs[name]}: ran at {op['die_temp_c']:g} C, not {temp_c} C")

        # offset spread
        say(f"offset spread: {args.draws} draws, seed {args.seed}")
        offset = offset_spread(comparator, gain, op_slow, kit, args.draws, args.seed)
        offsets = offset["offsets_mv"]
        within = float(np.mean(np.abs(offsets) <= LIMIT_MV))
        edges, counts = histogram(offsets)
        transistor_offsets = [sample["offset_mv"] for sample in slow_samples]

        # output spread
        say(f"output spread: {args.draws} draws, seed {args.seed}")
        output = output_spread(op_typical, kit, slope, args.draws, args.seed)
        transistor_errors = [sample["temp_error_c"] for sample in typical_samples]
        ptat_v = op_typical["ptat_v"]
        offset_free = [sample["temp_error_c"] - offset_to_c(sample["offset_mv"] * 1e-3, ptat_v, slope)
                       for sample in typical_samples]
    except (SpreadError, OSError) as error:
        print(f"spread: error: {error}", file=sys.stderr, flush=True)
        return 1

    # report
    print()
    print("Residual offset at slow (ss, 1.08 V, 0 C), model")
    print(f"  comparator threshold at code 64 {offset['threshold_mv'] * 1e3:+.1f} uV, step {offset['step_mv']:.4f} mV,"
          f" closed-loop offset at code 64 {offset['closed_mv'] * 1e3:+.1f} uV")
    print(f"  first-stage gain {offset['gain_first']:.1f} (closed loop), {offset['gain_first_cal']:.1f} (comparator)")
    print(f"  without mismatch: code {offset['nominal_code']}, offset {offset['nominal_offset_mv']:+.4f} mV")
    print(f"  closed-loop offset at code 64 in the whole macro (spread_op, schematic amplifier)"
          f" {-op_slow['va_vb_v'] * 1e6:+.1f} uV")
    for name, value in offset["terms_mv"].items():
        print(f"  {name:36s} sigma {value:.4f} mV")
    print(f"  {args.draws} draws: mean {np.mean(offsets):+.4f} mV, sigma {sigma_about_mean(offsets):.4f} mV,"
          f" within 0.3 mV {within:.4f}, worst {largest_magnitude(list(offsets)):+.4f} mV,"
          f" codes {int(offset['codes'].min())} to {int(offset['codes'].max())}")
    largest = max(counts)
    for low, count in zip(edges, counts):
        print(f"  {low:+.2f} mV {count:5d} {bar(count, largest)}")
    print(f"  transistors, 20 samples: mean {np.mean(transistor_offsets):+.4f} mV,"
          f" sigma {sigma_about_mean(transistor_offsets):.4f} mV,"
          f" within 0.3 mV {np.mean(np.abs(transistor_offsets) <= LIMIT_MV):.2f},"
          f" worst {largest_magnitude(transistor_offsets):+.4f} mV")
    print()
    print("Temperature spread at typical, 105 C, model")
    print(f"  reading {output['temp_k']:.2f} K, Vbe share {output['share'] * 100:.2f} % of V(ptat_out),"
          f" delta-Vbe/VT {output['log_ratio']:.4f}, npn13G2 beta {output['beta']:.0f},"
          f" rppd 2u by 20u unit sigma {output['rppd_unit'] * 100:.3f} %")
    for name, value in output["terms_c"].items():
        print(f"  {name:36s} sigma {value:.3f} C")
    print(f"  MOS and resistors together          sigma {sigma_about_mean(output['mos_resistor_c']):.3f} C")
    print(f"  npn13G2, kit (10 % area each)       sigma {sigma_about_mean(output['npn_kit_c']):.3f} C")
    print(f"  npn13G2, scaled proposal            sigma {sigma_about_mean(output['npn_scaled_c']):.3f} C")
    print(f"  transistors, 20 samples, npn mismatch off: mean {np.mean(transistor_errors):+.3f} C,"
          f" sigma {sigma_about_mean(transistor_errors):.3f} C;"
          f" less each sample's residual offset: mean {np.mean(offset_free):+.3f} C,"
          f" sigma {sigma_about_mean(offset_free):.3f} C")

    # spread.json
    run_names = {key: str(Path(log).parent.relative_to(ROOT)) for key, log in logs.items()}
    result = {
        "generated_by": "model/spread.py (make model); do not edit",
        "offset_spread": {
            "corner": "slow", "temp_c": 0, "draws": args.draws, "seed": args.seed,
            "mean_mv": float(np.mean(offsets)), "sigma_mv": sigma_about_mean(offsets),
            "within_limit_share": within, "limit_mv": LIMIT_MV,
            "histogram_edges_mv": edges, "histogram_counts": counts,
            "transistor_offsets_mv": transistor_offsets,
            "terms_sigma_mv": offset["terms_mv"],
            "nominal_code": offset["nominal_code"], "nominal_offset_mv": offset["nominal_offset_mv"],
            "source": (f"model; threshold and step from {run_names['comparator']}, closed-loop offset from "
                       f"{run_names['gain']} (extracted amplifier), sensitivities from {run_names['op_slow']} "
                       f"(schematic), sigmas from the kit's mismatch models; transistors from {transistors}"),
        },
        "output_spread": {
            "corner": "typical", "temp_c": 105, "draws": args.draws, "seed": args.seed,
            "mos_resistor_sigma_c": sigma_about_mean(output["mos_resistor_c"]),
            "npn_kit_sigma_c": sigma_about_mean(output["npn_kit_c"]),
            "npn_scaled_sigma_c": sigma_about_mean(output["npn_scaled_c"]),
            "terms_sigma_c": output["terms_c"],
            "transistor_temp_errors_c": transistor_errors,
            "transistor_temp_errors_less_offset_c": offset_free,
            "source": (f"model; sensitivities from {run_names['op_typical']} (schematic), sigmas from the kit's "
                       f"mismatch models and the scaled npn13G2 proposal; transistors from {transistors}"),
        },
    }
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print()
    say(f"wrote {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""MOLT datasheet generator."""

import argparse
import csv
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
ZERO_CELSIUS = 273.15
CORNERS = ("typical", "slow", "fast")
CORNER_COLOURS = {"typical": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLES = re.compile(r"^(.*?),\s*mean of (\d+) samples$")
SI_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
UNITS = {"C": "°C", "us": "µs", "uA": "µA", "deg": "°", "mV": "mV", "dB": "dB", "ns": "ns", "": ""}
PSRR_POINTS = (
    ("psrr_db_dc", "DC (0.1 Hz)"),
    ("psrr_db_1k", "1 kHz"),
    ("psrr_db_100k", "100 kHz"),
    ("psrr_db_1meg", "1 MHz"),
    ("psrr_db_10meg", "10 MHz"),
)
SUPPLY_ENDS = (1.08, 1.32)
SUPPLY_TEMPS = (0.0, 105.0)
BENCH_SOURCES = {"model": "model", "logic": "logic", "flow": "routed"}
SCHEMATIC_PINNED = ("vdd", "skew", "trelease")
FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100

# area estimate
# Gate area times MOS_FACTOR stands for the diffusions, contacts and spacing
# of long-channel analog devices. An rppd or rsil body takes the kit's
# 0.48 um bar spacing beside it and a 1 um contact head at each end. The
# npn13G2 outline from the kit's Magic generator (2.11 um by 3.88 um, emitter
# pitch 1.85 um) gets 2 um of clearance all round for its substrate tie.
MOS_FACTOR = 3.0
RESISTOR_SPACE_UM = 0.48
RESISTOR_HEAD_UM = 1.0
NPN_OUTLINE_UM = (2.11, 3.88)
NPN_PITCH_UM = 1.85
NPN_CLEARANCE_UM = 2.0
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rsil")
WIRING_MODELS = ("cparasitic",)


# words for the model's error terms
TERM_NAMES = {
    "ideal_pair_and_ratios": "ideal diode pair through the mirror and R_out/R1",
    "nf": "nf above 1, growing with temperature",
    "reverse_early": "reverse Early effect",
    "vbe_share": "Vbe share into ptat_out",
    "emitter_resistance": "emitter resistance",
    "self_heating": "self-heating",
    "search_residual": "search residual",
    "comparator_threshold": "comparator decision level",
    "finite_gain": "finite gain",
    "closed_loop_rest": "rest of the closed loop",
}

class DatasheetError(Exception):
    pass


def say(message):
    print(f"datasheet: {message}", flush=True)


# input reading

def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the {what} {path}: {error.strerror}")


def read_json(path, what):
    text = read_text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: the {what} is not valid JSON ({error})")


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{where}: no key '{key}'")
    return mapping[key]


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return float(value)


def need_number(mapping, key, where):
    return finite(need(mapping, key, where), f"{where}: {key}")


def need_numbers(mapping, key, where, length=None):
    values = need(mapping, key, where)
    if not isinstance(values, list) or not values:
        raise DatasheetError(f"{where}: '{key}' is not a list of numbers")
    numbers = [finite(value, f"{where}: {key}") for value in values]
    if length is not None and len(numbers) != length:
        raise DatasheetError(f"{where}: '{key}' has {len(numbers)} values, expected {length}")
    return numbers


def read_values(path):
    """Rows of a run's spec/values.csv."""
    text = read_text(path, "values table")
    rows = []
    try:
        reader = csv.reader(text.splitlines())
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            name, where, value, unit, netlist = fields
            if not name or not where:
                raise DatasheetError(f"{path}:{number}: empty row name or place")
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{value}' is not a number")
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path}:{number}: value '{value}' is not finite")
            rows.append({"row": name, "where": where, "value": number_value, "unit": unit, "netlist": netlist})
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}")
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def read_table(path):
    """Rows of a run's spec/table.md, as dicts keyed by the table's header."""
    lines = [line.strip() for line in read_text(path, "result table").splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: not a result table with the columns {', '.join(TABLE_HEADER)}")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(row)} columns, expected {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_log_figure(path, name):
    """The last value printed as 'name = number' in a run log."""
    found = None
    for line in read_text(path, "run log").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                found = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: unreadable {name} in '{line.strip()}'")
            if not math.isfinite(found):
                raise DatasheetError(f"{path}: {name} is not finite")
    if found is None:
        raise DatasheetError(f"{path}: no '{name} = ' line")
    return found


def read_curve(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line for line in read_text(path, "curve").splitlines() if line.strip()]
    if not lines or lines[0].split() != columns:
        found = lines[0].split() if lines else []
        raise DatasheetError(f"{path}: columns {found}, expected {columns}")
    data = [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable line '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number}: value not finite")
        for column, value in zip(data, values):
            column.append(value)
    if len(data[0]) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return data


def read_config(path):
    """Specification rows of a configuration and the files it includes, by name."""
    path = pathlib.Path(path)
    try:
        config = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    specs, corners = {}, []
    for name in included:
        inner_specs, inner_corners = read_config(ROOT / name)
        specs.update(inner_specs)
        corners += inner_corners
    for spec in config.get("spec", []):
        specs[need(spec, "name", str(path))] = spec
    corners += config.get("corner", [])
    return specs, corners


def read_slope(path):
    match = re.search(r"^\.param\s+slope_v_per_k\s*=\s*(\S+)", read_text(path, "slope constant"), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no .param slope_v_per_k line")
    try:
        return float(match.group(1))
    except ValueError:
        raise DatasheetError(f"{path}: unreadable slope '{match.group(1)}'")


def readme_table(path, heading):
    """The first table under a heading of README.md."""
    lines = read_text(path, "README").splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise DatasheetError(f"{path}: no '{heading}' heading")
    table = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError(f"{path}: no table under '{heading}'")
    return table


def read_model_bench(path):
    """Figures of the model bench's model.json."""
    data = read_json(path, "model bench output")
    where = str(path)
    temps = need_numbers(data, "temps_c", where)
    model = {
        "corner": need(data, "corner", where),
        "temps": temps,
        "errors": need_numbers(data, "model_temp_error_c", where, len(temps)),
        "transistor_errors": need_numbers(data, "transistor_temp_error_c", where, len(temps)),
        "agreement": need_number(data, "agreement_c", where),
        "slope_mv_per_k": need_number(data, "slope_mv_per_k", where),
    }
    terms = need(data, "terms_c", where)
    if not isinstance(terms, dict) or not terms:
        raise DatasheetError(f"{where}: terms_c is empty")
    model["terms"] = {name: need_numbers(terms, name, f"{where}: terms_c", len(temps)) for name in terms}
    noise = need(data, "noise", where)
    model["noise_uv"] = need_number(noise, "vrms_uv", f"{where}: noise")
    model["noise_c"] = need_number(noise, "temp_rms_c", f"{where}: noise")
    model["noise_band"] = need_numbers(noise, "band_hz", f"{where}: noise", 2)
    model["noise_temp"] = need_number(noise, "temp_c", f"{where}: noise")
    return model


def read_records(path):
    """The model's temperature error against temperature, by corner."""
    corners = need(read_json(path, "model records"), "corners", str(path))
    curves = {}
    for corner in CORNERS:
        entry = need(corners, corner, f"{path}: corners")
        temps = need_numbers(entry, "temps_c", f"{path}: {corner}")
        curves[corner] = (temps, need_numbers(entry, "model_temp_error_c", f"{path}: {corner}", len(temps)))
    return curves


def read_spread(path):
    """The model's offset and output spreads."""
    data = read_json(path, "model spread")
    offset = need(data, "offset_spread", str(path))
    where = f"{path}: offset_spread"
    edges = need_numbers(offset, "histogram_edges_mv", where)
    if any(high <= low for low, high in zip(edges, edges[1:])):
        raise DatasheetError(f"{where}: histogram_edges_mv do not rise")
    spread = {
        "edges": edges,
        "counts": need_numbers(offset, "histogram_counts", where, len(edges) - 1),
        "mean": need_number(offset, "mean_mv", where),
        "sigma": need_number(offset, "sigma_mv", where),
        "share": need_number(offset, "within_limit_share", where),
        "limit": need_number(offset, "limit_mv", where),
        "draws": int(need_number(offset, "draws", where)),
        "seed": int(need_number(offset, "seed", where)),
        "point": (need(offset, "corner", where), need_number(offset, "temp_c", where)),
    }
    output = need(data, "output_spread", str(path))
    where = f"{path}: output_spread"
    spread.update({
        "output_point": (need(output, "corner", where), need_number(output, "temp_c", where)),
        "output_draws": int(need_number(output, "draws", where)),
        "mos_sigma": need_number(output, "mos_resistor_sigma_c", where),
        "npn_kit_sigma": need_number(output, "npn_kit_sigma_c", where),
        "npn_scaled_sigma": need_number(output, "npn_scaled_sigma_c", where),
    })
    return spread


# places and picks

def parse_where(where):
    """Corner, parameters and sample count of a values.csv place."""
    text, samples = where.strip(), 0
    match = SAMPLES.match(text)
    if match:
        text, samples = match.group(1).strip(), int(match.group(2))
    words = text.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"place '{where}' names no corner")
    params = {}
    for word in words[1:]:
        name, sep, value = word.partition("=")
        if not sep or not name or not value:
            raise DatasheetError(f"place '{where}': unreadable '{word}'")
        params[name] = value
    return words[0], params, samples


def same_value(left, right):
    try:
        return math.isclose(float(left), float(right), rel_tol=1e-9, abs_tol=1e-12)
    except ValueError:
        return left == right


def same_place(left, right):
    corner_left, params_left, samples_left = parse_where(left)
    corner_right, params_right, samples_right = parse_where(right)
    return (corner_left == corner_right and samples_left == samples_right
            and params_left.keys() == params_right.keys()
            and all(same_value(params_left[key], params_right[key]) for key in params_left))


def point_folder(where):
    corner, params, _ = parse_where(where)
    return "_".join([corner] + [f"{name}_{value}" for name, value in params.items()])


def run_folders(run, bench, where):
    """Run folders of one values.csv place, one a sample."""
    _, _, samples = parse_where(where)
    base = pathlib.Path(run) / "spec" / bench
    name = point_folder(where)
    if samples:
        folders = [base / f"{name}_sample_{index}" for index in range(1, samples + 1)]
    else:
        folders = [base / name]
    for folder in folders:
        if not folder.is_dir():
            raise DatasheetError(f"no run folder {folder}")
    return folders


def row_values(rows, name):
    chosen = [row for row in rows if row["row"] == name]
    if not chosen:
        raise DatasheetError(f"the values table has no row '{name}'")
    return chosen


def pick_extreme(rows, name, largest):
    """The place of a row with the largest or the smallest value; the first wins a tie."""
    chosen = row_values(rows, name)
    best = chosen[0]
    for row in chosen[1:]:
        if (row["value"] > best["value"]) if largest else (row["value"] < best["value"]):
            best = row
    return best


def corner_curves(rows, name, pinned=()):
    """Temperature and value lists of a row, by corner; pinned conditions may stand beside the temperature."""
    curves = {}
    for row in row_values(rows, name):
        corner, params, samples = parse_where(row["where"])
        if samples or "temp" not in params or not set(params) <= {"temp", *pinned}:
            raise DatasheetError(f"row {name}: place '{row['where']}' is not a corner and a temperature")
        curves.setdefault(corner, []).append((float(params["temp"]), row["value"]))
    return {corner: sorted(points) for corner, points in curves.items()}


def supply_per_volt(rows, name="supply_error"):
    """Change of the temperature error per volt of supply, by corner and temperature."""
    low, high = SUPPLY_ENDS
    values, corners = {}, []
    for row in row_values(rows, name):
        corner, params, _ = parse_where(row["where"])
        if "temp" not in params or "vdd" not in params:
            raise DatasheetError(f"row {name}: place '{row['where']}' lacks temp or vdd")
        values[(corner, float(params["temp"]), float(params["vdd"]))] = row["value"]
        if corner not in corners:
            corners.append(corner)
    result = {}
    for corner in corners:
        for temp in SUPPLY_TEMPS:
            ends = []
            for vdd in (low, high):
                if (corner, temp, vdd) not in values:
                    raise DatasheetError(f"row {name}: no value at {corner}, {temp:g} C, {vdd:g} V")
                ends.append(values[(corner, temp, vdd)])
            result[(corner, temp)] = (ends[1] - ends[0]) / (high - low)
    return result


def crossover(freq, gain_db, phase_deg):
    """Frequency where the loop gain first falls through 0 dB, and the phase margin there."""
    for index in range(1, len(freq)):
        before, after = gain_db[index - 1], gain_db[index]
        if before > 0 >= after:
            share = before / (before - after)
            low, high = math.log10(freq[index - 1]), math.log10(freq[index])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            wrapped = phase - 360 * math.floor((phase + 180) / 360)
            return 10 ** (low + share * (high - low)), 180 - abs(wrapped)
    raise DatasheetError("the loop gain never falls through 0 dB")


def histogram(values, edges):
    """Counts of values in each bin of edges, the last bin closed, and the count outside."""
    counts, outside = [0] * (len(edges) - 1), 0
    for value in values:
        for index, (low, high) in enumerate(zip(edges, edges[1:])):
            if low <= value < high or (index == len(counts) - 1 and value == high):
                counts[index] += 1
                break
        else:
            outside += 1
    return counts, outside


def mean_sigma(values):
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, 0.0
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# sources and trees

def cells_source(path, bench):
    """What a run simulated: its bench's kind, or which of its cells were extracted."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    lines = read_text(path, "cell list").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{path}: not a cell list of signoff")
    cells = {}
    for line in lines[1:]:
        match = re.match(r"^\* (\S+?)(, extracted\b.*)?$", line)
        if match:
            cells[match.group(1)] = bool(match.group(2))
    if not cells:
        raise DatasheetError(f"{path}: bench {bench} lists no cells, and no source is known for it")
    extracted = sorted(name for name, flag in cells.items() if flag)
    if len(extracted) == len(cells):
        return "extracted"
    if extracted == ["molt_amp"]:
        return "extracted amplifier"
    if extracted:
        return "extracted " + ", ".join(extracted)
    return "schematic"


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error}")
    return result.stdout


def tree_state(generated):
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = []
    for line in git("status", "--porcelain").splitlines():
        path = line[3:].strip()
        if not any(path == name or path.startswith(name) for name in generated):
            changed.append(path)
    return commit, changed


def input_changes(report, where):
    """Files that the run read and that differ from this tree."""
    changes = []
    for name, digest in need(report, "inputs", where).items():
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.is_file():
            changes.append(name)
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changes.append(name)
    return sorted(changes)


# area

def si_number(text, where):
    match = SI_NUMBER.match(text.strip())
    if not match:
        raise DatasheetError(f"{where}: unreadable number '{text}'")
    scale = SI_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_lines(path):
    """Logical lines of a netlist with their line numbers, continuations joined."""
    lines = []
    for number, line in enumerate(read_text(path, "netlist").splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))
    return lines


def read_subckts(paths):
    """Instances of every subcircuit, as (model, parameters, place)."""
    subckts = {}
    for path in paths:
        current = None
        for number, line in spice_lines(path):
            words = line.split()
            head = words[0].lower()
            place = f"{path.name}:{number}"
            if head == ".subckt":
                current = words[1]
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif head.startswith("."):
                continue
            elif current is None:
                raise DatasheetError(f"{place}: element outside a subcircuit")
            elif head.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                subckts[current].append((positional[-1], params, place))
            else:
                raise DatasheetError(f"{place}: no area rule for element '{words[0]}'")
    return subckts


def read_cell_sizes(path, names):
    text = read_text(path, "standard-cell LEF")
    sizes = {}
    for name in names:
        match = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text,
                          re.MULTILINE | re.DOTALL)
        if not match:
            raise DatasheetError(f"{path}: no SIZE for {name}")
        sizes[name] = float(match.group(1)) * float(match.group(2))
    return sizes


def device_area(model, params, place):
    """Estimated area in um2 of one kit device, and its kind."""
    def size(name):
        if name not in params:
            raise DatasheetError(f"{place}: {model} without {name}")
        return si_number(params[name], place) * 1e6

    key = model.lower()
    if key in MOS_MODELS:
        return "MOS", MOS_FACTOR * size("w") * size("l")
    if key in RESISTOR_MODELS:
        return "resistor", (size("w") + RESISTOR_SPACE_UM) * (size("l") + 2 * RESISTOR_HEAD_UM)
    if key == "cap_cmim":
        return "capacitor", size("w") * size("l")
    if key == "npn13g2":
        emitters = si_number(params.get("nx", "1"), place)
        width = NPN_OUTLINE_UM[0] + NPN_PITCH_UM * (emitters - 1) + 2 * NPN_CLEARANCE_UM
        return "npn13G2", width * (NPN_OUTLINE_UM[1] + 2 * NPN_CLEARANCE_UM)
    if key in WIRING_MODELS:
        return "wiring", 0.0
    raise DatasheetError(f"{place}: no area rule for device model {model}")


def block_area(name, subckts, cell_sizes):
    """Estimated area of a subcircuit by device kind, in um2."""
    kinds = {}
    for model, params, place in subckts[name]:
        count = si_number(params.get("m", "1"), place)
        if model in subckts:
            inner = block_area(model, subckts, cell_sizes)
        elif model in cell_sizes:
            inner = {"kit cells": cell_sizes[model]}
        else:
            kind, area = device_area(model, params, place)
            inner = {kind: area}
        for kind, area in inner.items():
            kinds[kind] = kinds.get(kind, 0.0) + count * area
    return kinds


# formatting

def number(value, digits=4):
    if abs(value) >= 1000:
        text = f"{value:,.0f}"
    else:
        text = f"{value:.{digits}g}"
        if "e" in text:
            text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return text.replace("-", "−")


def frequency_text(hertz):
    for scale, name in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(hertz) >= scale:
            return f"{number(hertz / scale, 3)} {name}"
    return f"{number(hertz, 3)} Hz"


def signed(value, digits=3):
    text = number(value, digits)
    return text if text.startswith("−") or value == 0 else "+" + text


def unit_text(unit):
    return UNITS.get(unit, unit)


def unit_suffix(unit):
    text = unit_text(unit)
    return text if text in ("", "°") else f" {text}"


def limit_text(spec):
    unit = unit_suffix(spec.get("unit", ""))
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if math.isclose(low, -high):
            return f"±{number(high)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"≥ {number(low)}{unit}"
    if high is not None:
        return f"≤ {number(high)}{unit}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def place_text(where, with_samples=True):
    corner, params, samples = parse_where(where)
    words = [corner]
    for name, value in params.items():
        if name == "temp":
            words.append(f"{number(float(value))} °C")
        elif name == "vdd":
            words.append(f"{number(float(value))} V")
        elif name == "npn_mismatch" and same_value(value, 0):
            words.append("npn mismatch off")
        elif name == "trelease":
            words.append(f"reset released at {value}s")
        else:
            words.append(f"{name} {value}")
    if samples and with_samples:
        words.append(f"{samples} samples")
    return ", ".join(words)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# plots

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=FIGURE_DPI, sharex=rows > 1)
    return plt, figure, axes


def save_figure(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Description": "Generated by scripts/datasheet.py"})
    plt.close(figure)
    say(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_temperature_error(path, extracted, schematic, model, limit, stretch):
    plt, figure, axes = new_figure()
    for corner in CORNERS:
        colour = CORNER_COLOURS[corner]
        temps, errors = zip(*extracted[corner])
        axes.plot(temps, errors, "o-", color=colour, label=f"{corner}, extracted amplifier")
        temps, errors = zip(*schematic[corner])
        axes.plot(temps, errors, "s--", color=colour, markerfacecolor="none", label=f"{corner}, schematic")
        temps, errors = model[corner]
        axes.plot(temps, errors, ":", color=colour, linewidth=2, label=f"{corner}, model")
    for level, style, name in ((limit, "-", "limit"), (stretch, "--", "stretch")):
        axes.axhline(level, color="black", linestyle=style, linewidth=0.8)
        axes.axhline(-level, color="black", linestyle=style, linewidth=0.8)
        axes.text(106, level, f"±{number(level)} °C {name}", va="bottom", ha="right", fontsize=7)
    axes.set_xlabel("Die temperature (°C)")
    axes.set_ylabel("Temperature error (°C)")
    axes.set_ylim(-limit * 1.15, limit * 1.15)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower center")
    save_figure(plt, figure, path)


def plot_offsets(path, samples, edges, counts, limit):
    plt, figure, axes = new_figure()
    widths = [high - low for low, high in zip(edges, edges[1:])]
    total = sum(counts)
    density = [count / (total * width) for count, width in zip(counts, widths)]
    axes.bar(edges[:-1], density, width=widths, align="edge", color="tab:gray", alpha=0.5,
             label=f"model, {total:.0f} draws")
    sample_counts, _ = histogram(samples, edges)
    sample_density = [count / (len(samples) * width) for count, width in zip(sample_counts, widths)]
    axes.step(edges, sample_density + [sample_density[-1]], where="post", color="tab:blue",
              label=f"transistors, {len(samples)} samples")
    axes.plot(samples, [0] * len(samples), "|", color="tab:blue", markersize=12)
    for level in (-limit, limit):
        axes.axvline(level, color="black", linewidth=0.8)
    axes.set_xlabel("Residual input offset after calibration (mV)")
    axes.set_ylabel("Probability density (1/mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save_figure(plt, figure, path)


def plot_startup(path, time, ptat, supply, settle_us, final):
    plt, figure, axes = new_figure()
    time_us = [value * 1e6 for value in time]
    axes.plot(time_us, supply, color="tab:gray", label="vdd")
    axes.plot(time_us, ptat, color="tab:red", label="ptat_out")
    axes.axhspan(final * 0.99, final * 1.01, color="tab:red", alpha=0.15, label="±1 % of the final value")
    axes.axvline(settle_us, color="black", linewidth=0.8, linestyle="--")
    axes.text(settle_us, 0.02, f" {number(settle_us, 3)} µs", fontsize=7)
    axes.set_xlabel("Time from the start of the supply ramp (µs)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    save_figure(plt, figure, path)


def plot_loop(path, freq, gain, phase, crossing, margin):
    plt, figure, (gain_axes, phase_axes) = new_figure(2)
    gain_axes.semilogx(freq, gain, color="tab:blue")
    gain_axes.axhline(0, color="black", linewidth=0.8)
    gain_axes.axvline(crossing, color="black", linewidth=0.8, linestyle="--")
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.semilogx(freq, phase, color="tab:red")
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    phase_axes.axvline(crossing, color="black", linewidth=0.8, linestyle="--")
    phase_axes.text(crossing, -170, f" {number(crossing / 1e3, 3)} kHz, margin {number(margin, 3)}°", fontsize=7)
    phase_axes.set_ylim(-360, 20)
    phase_axes.set_ylabel("Phase (°)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    save_figure(plt, figure, path)


def plot_psrr(path, freq, psrr, points):
    plt, figure, axes = new_figure()
    axes.semilogx(freq, psrr, color="tab:blue")
    for frequency, value in points:
        axes.plot(frequency, value, "o", color="tab:blue", markersize=4)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection of ptat_out (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    save_figure(plt, figure, path)


# planning of the extra runs

WAVEFORMS = (
    ("startup", "startup", True, "startup_wave.txt"),
    ("loop", "phase_margin", False, "loop_bode.txt"),
)


def waveform_places(values):
    """Bench, worst place and file of each waveform the plots take from the whole run."""
    places = []
    for bench, row, largest, name in WAVEFORMS:
        places.append((bench, pick_extreme(values, row, largest)["where"], name))
    return places


def plan(run):
    """Runs that make datasheet must add because the whole run keeps no waveform."""
    values = read_values(pathlib.Path(run) / "spec" / "values.csv")
    lines = []
    for bench, where, name in waveform_places(values):
        folder = run_folders(run, bench, where)[0]
        if not (folder / name).is_file():
            corner, params, _ = parse_where(where)
            lines.append(" ".join([bench, corner] + [f"{key}={value}" for key, value in params.items()]))
    return lines


def single_run(work, name, bench):
    """The one run folder and values of a signoff sim run that make datasheet made."""
    base = pathlib.Path(work) / name
    folders = sorted(path for path in (base / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise DatasheetError(f"{base}: expected one run of {bench}, found {len(folders)}; run make datasheet")
    return base, folders[0]


def waveform_folder(run, work, bench, where, name):
    """Folder with a waveform, from the whole run or else from the rerun of make datasheet."""
    folder = run_folders(run, bench, where)[0]
    if (folder / name).is_file():
        return folder, None
    base, folder = single_run(work, bench, bench)
    rerun = read_values(base / "spec" / "values.csv")
    if not any(same_place(row["where"], where) for row in rerun):
        raise DatasheetError(f"{base}: the run is not at {where}; run make datasheet")
    if not (folder / name).is_file():
        raise DatasheetError(f"{folder}: no {name}")
    return folder, base


def span(least, greatest):
    """Two figures as a range, or one where they read the same."""
    low, high = number(float(least), 3), number(float(greatest), 3)
    return low if low == high else f"{low} to {high}"


# document

def build(args):
    run = pathlib.Path(args.run)
    model_dir = pathlib.Path(args.model)
    model_bench = pathlib.Path(args.model_bench) if args.model_bench else run / "spec" / "model" / "typical"
    amp_run = pathlib.Path(args.amp_run)
    work = pathlib.Path(args.work)
    out = pathlib.Path(args.out)
    figures, plots = {}, []

    # whole run
    say(f"reading the whole run {run}")
    values = read_values(run / "spec" / "values.csv")
    results = read_table(run / "spec" / "table.md")
    report = read_json(run / "report.json", "run report")
    specs, corners = read_config(ROOT / args.config)
    by_about = {}
    for name, spec in specs.items():
        by_about.setdefault(spec.get("about", ""), []).append(name)

    # result rows
    say("matching the result table to the specification rows")
    result_rows, unmeasured = [], []
    for result in results:
        names = by_about.get(result["Row"], [])
        if len(names) != 1:
            raise DatasheetError(f"table row '{result['Row']}' matches {len(names)} rows of {args.config}")
        spec = specs[names[0]]
        bench = need(spec, "figure", names[0]).split(".")[0]
        measured = [row for row in values if row["row"] == names[0]]
        if not measured:
            if names[0] not in args.allow_unmeasured:
                raise DatasheetError(f"row {names[0]} was not measured in {run}")
            unmeasured.append(names[0])
            say(f"row {names[0]} was not measured in {run}, as allowed")
            source = BENCH_SOURCES.get(bench, "not measured")
        else:
            folder = run_folders(run, bench, measured[0]["where"])[0]
            source = cells_source(folder / "cells.spice", bench)
        result_rows.append((names[0], spec, result, measured, source))
    missing = [name for name in specs if name not in {row[0] for row in result_rows}]
    if missing:
        raise DatasheetError(f"{run}/spec/table.md lacks the rows {', '.join(missing)}")

    # model outputs
    say(f"reading the model bench {model_bench} and the model records {model_dir}")
    model = read_model_bench(model_bench / "model.json")
    model_curves = read_records(model_dir / "records.json")
    spread = read_spread(model_dir / "spread.json")

    # slope constant
    slope = read_slope(ROOT / "benches" / "slope.inc")
    if not math.isclose(model["slope_mv_per_k"], slope * 1e3, rel_tol=1e-5):
        raise DatasheetError(f"the model bench used S = {model['slope_mv_per_k']} mV/K, "
                             f"benches/slope.inc holds {slope * 1e3} mV/K")

    # runs of make datasheet
    say(f"reading the runs of make datasheet in {work}")
    psrr_base, psrr_folder = single_run(work, "psrr", "psrr")
    psrr_values = {name: read_log_figure(psrr_folder / "run.log", name) for name, _ in PSRR_POINTS}
    psrr_vptat = read_log_figure(psrr_folder / "run.log", "vptat_v")
    psrr_freq, psrr_curve = read_curve(psrr_folder / "psrr.txt", ["frequency", "psrr_db"])
    psrr_source = cells_source(psrr_folder / "cells.spice", "psrr")
    schematic_curves = {}
    corner_supply = {entry["name"]: entry["vdd"] for entry in corners}
    for corner in CORNERS:
        base = work / f"sensor-schematic-{corner}"
        schematic_values = read_values(base / "spec" / "values.csv")
        curves = corner_curves(schematic_values, "temperature_error", SCHEMATIC_PINNED)
        for row in row_values(schematic_values, "temperature_error"):
            params = parse_where(row["where"])[1]
            if "vdd" in params and not same_value(params["vdd"], corner_supply.get(corner, "")):
                raise DatasheetError(f"{base}: {corner} ran at {params['vdd']} V, not at the corner's own supply")
        if list(curves) != [corner]:
            raise DatasheetError(f"{base}: temperature_error values at {', '.join(curves)}, expected {corner} alone")
        schematic_curves.update(curves)
        folder = run_folders(base, "sensor", row_values(schematic_values, "temperature_error")[0]["where"])[0]
        schematic_source = cells_source(folder / "cells.spice", "sensor")
        if schematic_source != "schematic":
            raise DatasheetError(f"{base}: the sensor runs are on '{schematic_source}', not the schematic")

    # temperature error plot
    extracted_curves = corner_curves(values, "temperature_error")
    extracted_folder = run_folders(run, "sensor", row_values(values, "temperature_error")[0]["where"])[0]
    extracted_source = cells_source(extracted_folder / "cells.spice", "sensor")
    for corner in CORNERS:
        if corner not in extracted_curves:
            raise DatasheetError(f"{run}: no temperature_error values at {corner}")
        temps = [temp for temp, _ in extracted_curves[corner]]
        if [temp for temp, _ in schematic_curves[corner]] != temps:
            raise DatasheetError(f"{work}/sensor-schematic-{corner}: temperatures differ from the whole run's {temps}")
    error_spec = specs["temperature_error"]
    stretch_spec = specs["temperature_error_stretch"]
    figures["error"] = out / "datasheet_temperature_error.png"
    plots.append((plot_temperature_error, figures["error"], extracted_curves, schematic_curves, model_curves,
                  error_spec["max"], stretch_spec["max"]))

    # offset plot
    offset_row = row_values(values, "residual_offset")[0]
    offset_folders = run_folders(run, "sensor", offset_row["where"])
    offsets = [read_log_figure(folder / "run.log", "offset_mv") for folder in offset_folders]
    sample_errors = [read_log_figure(folder / "run.log", "temp_error_c") for folder in offset_folders]
    figures["offset"] = out / "datasheet_offset.png"
    plots.append((plot_offsets, figures["offset"], offsets, spread["edges"], spread["counts"], spread["limit"]))
    outside_bins = histogram(offsets, spread["edges"])[1]

    # start-up plot
    startup_row = pick_extreme(values, "startup", True)
    startup_folder, startup_rerun = waveform_folder(run, work, "startup", startup_row["where"], "startup_wave.txt")
    time, ptat, supply = read_curve(startup_folder / "startup_wave.txt", ["time", "v(ptat_out)", "v(vdd)"])
    startup_settle = read_log_figure(startup_folder / "run.log", "settle_us")
    startup_final = read_log_figure(startup_folder / "run.log", "final_v")
    figures["startup"] = out / "datasheet_startup.png"
    plots.append((plot_startup, figures["startup"], time, ptat, supply, startup_settle, startup_final))
    startup_source = cells_source(startup_folder / "cells.spice", "startup")

    # loop plot
    loop_row = pick_extreme(values, "phase_margin", False)
    loop_folder, loop_rerun = waveform_folder(run, work, "loop", loop_row["where"], "loop_bode.txt")
    freq, gain, phase = read_curve(loop_folder / "loop_bode.txt", ["frequency", "gmain", "pmain"])
    crossing, margin = crossover(freq, gain, phase)
    main_margin = read_log_figure(loop_folder / "run.log", "pm_main_deg")
    hold_margin = read_log_figure(loop_folder / "run.log", "pm_hold_deg")
    figures["loop"] = out / "datasheet_loop.png"
    plots.append((plot_loop, figures["loop"], freq, gain, phase, crossing, margin))
    loop_source = cells_source(loop_folder / "cells.spice", "loop")

    # supply rejection plot
    figures["psrr"] = out / "datasheet_psrr.png"
    marks = [(0.1, psrr_values["psrr_db_dc"]), (1e3, psrr_values["psrr_db_1k"]), (1e5, psrr_values["psrr_db_100k"]),
             (1e6, psrr_values["psrr_db_1meg"]), (1e7, psrr_values["psrr_db_10meg"])]
    plots.append((plot_psrr, figures["psrr"], psrr_freq, psrr_curve, marks))

    # supply dependence
    per_volt = supply_per_volt(values)
    supply_folder = run_folders(run, "sensor", row_values(values, "supply_error")[0]["where"])[0]
    supply_source = cells_source(supply_folder / "cells.spice", "sensor")

    # supply current over the corners
    currents = []
    for row in row_values(values, "temperature_error"):
        folder = run_folders(run, "sensor", row["where"])[0]
        currents.append((read_log_figure(folder / "run.log", "idd_ua"), row["where"]))

    # mirror samples
    mirror_row = row_values(values, "mirror_mismatch_yield")[0]
    mirror_errors = [read_log_figure(folder / "run.log", "temp_error_c")
                     for folder in run_folders(run, "sensor", mirror_row["where"])]

    # area
    say(f"reading the drawn amplifier's run {amp_run} and estimating the other blocks")
    amp_report = read_json(amp_run / "report.json", "amplifier run report")
    amp_area = need_number(need(amp_report, "figures", str(amp_run / "report.json")), "molt_amp.area_um2",
                           str(amp_run / "report.json"))
    amp_verdict = need(amp_report, "verdict", str(amp_run / "report.json"))
    subckts = read_subckts(sorted((ROOT / "spice").glob("*.sp")))
    if "molt" not in subckts:
        raise DatasheetError("spice/molt.sp holds no subcircuit molt")
    kit_cells = sorted({cell for cell, _, _ in subckts["molt"] if cell.startswith("sg13g2_")})
    cell_sizes = read_cell_sizes(args.cell_lef, kit_cells)
    area_rows, estimate_total, kit_count = [], 0.0, 0
    for cell, _, _ in subckts["molt"]:
        if cell in kit_cells:
            kit_count += 1
    block_names = []
    for cell, _, _ in subckts["molt"]:
        if cell in subckts and cell not in block_names:
            block_names.append(cell)
    amp_estimate = sum(block_area("molt_amp", subckts, cell_sizes).values())
    for name in block_names:
        if name == "molt_amp":
            continue
        kinds = block_area(name, subckts, cell_sizes)
        area = sum(kinds.values())
        estimate_total += area
        parts = ", ".join(f"{kind} {number(value, 3)}" for kind, value in sorted(kinds.items()) if value > 0)
        area_rows.append([f"`{name}`", number(area, 3), f"estimate from the devices in `spice/` ({parts})"])
    kit_area = sum(cell_sizes[cell] for cell, _, _ in subckts["molt"] if cell in kit_cells)
    estimate_total += kit_area
    area_rows.append([f"{kit_count} kit cells ({', '.join(kit_cells)})", number(kit_area, 3),
                      "cell outlines from the kit's LEF"])
    flow_reports = sorted((run / "spec" / "flow").glob("*/flow/logs/*/molt_sar/*/6_report.json"))
    if len(flow_reports) != 1:
        raise DatasheetError(f"{run}/spec/flow: expected one final report of the SAR flow, found {len(flow_reports)}")
    sar_report = read_json(flow_reports[0], "SAR flow report")
    sar_area = need_number(sar_report, "finish__design__die__area", str(flow_reports[0]))
    sar_cells = need_number(sar_report, "finish__design__instance__area", str(flow_reports[0]))

    # tree
    commit, changed = tree_state(["doc/datasheet.md", "doc/datasheet_"])
    run_changes = input_changes(report, str(run / "report.json"))
    amp_changes = input_changes(amp_report, str(amp_run / "report.json"))
    say(f"tree at {commit}, {'clean' if not changed else 'with changes in ' + ', '.join(changed)}")

    # text
    def rel(path):
        path = pathlib.Path(path)
        try:
            return str(path.resolve().relative_to(ROOT))
        except ValueError:
            return str(path)

    doc = []
    doc.append("# MOLT temperature sensor\n")
    state = "with a clean tree" if not changed else "with uncommitted changes in " + ", ".join(changed) + ","
    doc.append(
        f"Generated by `scripts/datasheet.py` on commit `{commit}` {state} from the whole run "
        f"`{rel(run)}` of `signoff run signoff/molt.toml`, the model bench output in `{rel(model_bench)}`, "
        f"the model records in `{rel(model_dir)}`, the whole run `{rel(amp_run)}` of "
        f"`signoff run signoff/molt_amp.toml` and the runs of `make datasheet` in `{rel(work)}`. "
        "Do not edit it, run `make datasheet` instead.\n")
    notes = []
    if run_changes:
        notes.append(f"The whole run `{rel(run)}` read versions of {', '.join(f'`{name}`' for name in run_changes)} "
                     "that differ from this tree.")
    else:
        notes.append(f"Every file that the whole run `{rel(run)}` read matches this tree.")
    if amp_changes:
        notes.append(f"The amplifier run `{rel(amp_run)}` read versions of "
                     f"{', '.join(f'`{name}`' for name in amp_changes)} that differ from this tree.")
    if args.model_origin:
        notes.append(f"The model records in `{rel(model_dir)}` come from {args.model_origin}.")
    if unmeasured:
        notes.append(f"The whole run did not measure {', '.join(f'`{name}`' for name in unmeasured)}, "
                     "so the table shows that row as not measured.")
    doc.append(" ".join(notes) + "\n")

    doc.append(
        "MOLT is an on-die temperature sensor in IHP SG13G2 for the hotspots of a processor or accelerator. "
        "Two npn13G2 branches at a 1:8 emitter ratio are forced to equal currents by a two-stage Miller "
        "amplifier (molt_amp), so the current through R1 is ΔVbe/R1. A mirrored copy of that current through "
        "R_out, built from the same rppd units, gives the PTAT voltage on `ptat_out`, which the chip's "
        "housekeeping ADC samples on 2 pF. At power-up a SystemVerilog SAR (molt_sar) reads the amplifier's "
        "first stage as a comparator and sets a 7-bit trim DAC that nulls the amplifier's offset. No trim at "
        "test is needed.\n")

    doc.append("## Reading the temperature\n")
    doc.append(
        "You read the die temperature from the voltage on `ptat_out`:\n\n"
        f"    T = V(ptat_out) / S − 273.15 °C, with S = {number(slope * 1e3, 7)} mV/K\n\n"
        "S is the slope constant in `benches/slope.inc`. It was fitted through 0 K to the typical runs by "
        "`make slope`, and you use the same value at every corner and on every part. The ADC must track "
        "`ptat_out` for at least 2.5 µs on its 2 pF before it samples.\n")

    doc.append("## Power-up and calibration\n")
    cal_row = next(row for row in result_rows if row[0] == "calibration_time")
    early_row = next(row for row in result_rows if row[0] == "calibration_time_early_release")
    doc.append(
        "Release `rst_n` at any time after vdd is valid, even before the supply ramp ends. The SAR holds code 64 "
        "with the loop closed until `ready` has passed its two-flop synchroniser. It then raises `cal`, gives "
        "the hold amplifier two cycles of the 1 MHz clock to settle the core, searches for seven cycles and "
        "raises `done` two cycles after the loop closes. `done` rises "
        f"{span(cal_row[2]['Least'], cal_row[2]['Greatest'])} µs after a release once `ready` is through "
        f"(calibration_time row, {cal_row[4]}), and "
        f"{span(early_row[2]['Least'], early_row[2]['Greatest'])} µs after a release at the end of the 10 µs "
        f"supply ramp (calibration_time_early_release row, {early_row[4]}). Read `ptat_out` 14 µs or more after "
        "`done`. Until then the output stage's sink bias still settles through its low-pass after the loop "
        "closes, and the reading can lie up to 0.2 °C low. A drop of `ready` or a low "
        "pulse on `rst_n` restarts the sequence.\n")
    doc.append(
        "After `done` the SAR raises `valid` once the loop has settled, and drops it at once while the "
        "regulation monitor reports the loop out of regulation, for example in a supply dip. It stays high "
        "through a supply step within the range, while the reading moves by up to 5.7 °C for up to 4.8 µs. "
        "The SAR keeps its "
        "code through such an event. A sample counts only if `valid` is still high 2 µs after it was taken "
        "(valid_reading_error row).\n")

    doc.append("## Ports\n")
    doc.append("The analog macro `molt` and the SAR `molt_sar` are placed side by side. The SAR's `trim`, `cal` "
               "and `eq` outputs drive the macro's `sar_*` pins, and the macro's `comp`, `ready` and `regulated` drive the SAR.\n")
    doc.append("\n".join(readme_table(ROOT / "README.md", "## Interface")) + "\n")

    doc.append("## Supply and operating range\n")
    supply_current = next(row for row in result_rows if row[0] == "supply_current")
    low_current = min(currents)
    high_current = max(currents)
    corner_rows = []
    for corner in corners:
        passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner) or "typical"
        corner_rows.append([corner["name"], corner["process"], f"{number(corner['vdd'])} V",
                            f"{number(corner['temp'])} °C", passives])
    doc.append(table(["Quantity", "Value"], [
        ["Supply", "1.08 to 1.32 V"],
        ["Die temperature", "0 to 105 °C"],
        ["Devices", "sg13_lv MOS, npn13G2, rppd, cap_cmim, kit standard cells"],
        ["Calibration clock", "1 MHz"],
        ["Supply current after calibration, typical, 1.2 V, 27 °C",
         f"{number(float(supply_current[2]['Worst']), 3)} µA ({supply_current[4]})"],
        ["Supply current over the corners and 0 to 105 °C",
         f"{number(low_current[0], 3)} µA ({place_text(low_current[1])}) to {number(high_current[0], 3)} µA "
         f"({place_text(high_current[1])})"],
    ]) + "\n")
    doc.append(f"The supply current over the corners is the `idd_ua` of the temperature_error runs of `{rel(run)}` "
               f"({extracted_source}). Each corner below sets the MOS process, the supply, the default die "
               "temperature and the passive and npn13G2 models. A temperature row sweeps the die temperature at "
               "each corner.\n")
    doc.append(table(["Corner", "MOS", "Supply", "Temperature", "Passives and npn13G2"], corner_rows) + "\n")

    doc.append("## Results\n")
    doc.append(
        f"Every row of the specification, from the whole run `{rel(run)}`. Worst is the value nearest its limit, "
        "at the place named in Where, and Range spans every value of the row. In the Source column, *extracted "
        "amplifier* means molt_amp with its trim DAC extracted from its layout and every other block a "
        "schematic, *extracted* means a bench of the extracted amplifier alone, *logic* the SAR's bench in "
        "Icarus, *routed* the SAR after the flow, and *model* the Python model.\n")
    rows = []
    for name, spec, result, measured, source in result_rows:
        suffix = unit_suffix(spec.get("unit", ""))
        if not measured:
            rows.append([result["Row"], limit_text(spec), "not measured", "", "", source, "not measured"])
            continue
        worst = f"{number(float(result['Worst']))}{suffix}"
        least, greatest = float(result["Least"]), float(result["Greatest"])
        spread_text = number(least) if least == greatest else f"{number(least)} to {number(greatest)}"
        status = result["Status"].replace(" on the schematic", "")
        rows.append([result["Row"], limit_text(spec), worst, f"{spread_text}{suffix}",
                     place_text(result["Where"]), source, status])
    doc.append(table(["Row", "Limit", "Worst", "Range", "Where", "Source", "Status"], rows) + "\n")
    stretch = next(row for row in result_rows if row[0] == "temperature_error_stretch")
    stretch_values = [row["value"] for row in stretch[3]]
    outside = [value for value in stretch_values if not stretch_spec["min"] <= value <= stretch_spec["max"]]
    doc.append(
        f"The stretch goal holds the temperature error within {limit_text(stretch_spec)} at every corner. It "
        "gates nothing. In this run "
        + (f"{len(outside)} of {len(stretch_values)} points lie outside it, the worst "
           f"{signed(float(stretch[2]['Worst']))} °C at {place_text(stretch[2]['Where'])}."
           if outside else f"all {len(stretch_values)} points lie within it.") + "\n")

    doc.append("### Temperature error\n")
    doc.append(f"![Temperature error against temperature]({figures['error'].name})\n")
    doc.append(
        "Temperature error after calibration at the three corners. Filled points: transistors with the extracted "
        f"amplifier, the temperature_error row of `{rel(run)}` ({extracted_source}). Open squares: transistors "
        "with the schematic amplifier, `signoff sim signoff/molt.toml sensor --schematic --corner CORNER "
        "--at temp=0,27,55,80,105 --samples 0` with the supply at the corner's own value and the resistor skew "
        f"and the reset release at their defaults, in `{rel(work)}/sensor-schematic-CORNER` ({schematic_source}). "
        f"Dotted: the model, from `{rel(model_dir / 'records.json')}`. The solid lines are the "
        f"{limit_text(error_spec)} limit and the dashed lines the {limit_text(stretch_spec)} stretch goal.\n")
    doc.append(
        f"The model bench (`{rel(model_bench)}`, model) puts the model within "
        f"{number(model['agreement'], 3)} °C of the "
        f"transistors at {model['corner']}. Its error terms at each temperature are below, in °C.\n")
    doc.append(table(["Term"] + [f"{number(temp)} °C" for temp in model['temps']],
                     [[TERM_NAMES.get(name, name)] + [signed(value) for value in values_c]
                      for name, values_c in model['terms'].items()]
                     + [["model total"] + [signed(value) for value in model['errors']]]) + "\n")

    doc.append("### Supply dependence\n")
    doc.append(
        f"The supply rejection of `ptat_out` comes from the psrr bench at typical, 27 °C in `{rel(psrr_base)}` "
        f"({psrr_source}). The bench holds the SAR outputs at code 64 in normal mode, keeps the ADC's 2 pF on "
        "`ptat_out` as while it tracks, and puts a small signal on vdd. Its operating point gives "
        f"{number(psrr_vptat, 4)} V on `ptat_out`.\n")
    doc.append(table(["Frequency", "Supply rejection"],
                     [[label, f"{number(psrr_values[name], 3)} dB"] for name, label in PSRR_POINTS]) + "\n")
    dc_gain = 10 ** (-psrr_values["psrr_db_dc"] / 20)
    doc.append(
        f"At DC a supply step moves `ptat_out` by {number(dc_gain * 1e3, 3)} mV per volt, which reads as "
        f"{number(dc_gain / slope, 3)} °C per volt through S at a fixed code.\n")
    doc.append(f"![Supply rejection against frequency]({figures['psrr'].name})\n")
    doc.append(f"Supply rejection of `ptat_out` against frequency, psrr bench at typical, `{rel(psrr_base)}` "
               f"({psrr_source}).\n")
    per_volt_rows = []
    for corner in [corner for corner in CORNERS if (corner, SUPPLY_TEMPS[0]) in per_volt]:
        per_volt_rows.append([corner] + [f"{signed(per_volt[(corner, temp)])} °C/V" for temp in SUPPLY_TEMPS])
    doc.append(
        "With calibration at each supply, the temperature error moves with the supply as below. Each figure is "
        "(error at 1.32 V − error at 1.08 V) / 0.24 V from the supply_error row of "
        f"`{rel(run)}` ({supply_source}).\n")
    doc.append(table(["Corner"] + [f"{number(temp)} °C" for temp in SUPPLY_TEMPS], per_volt_rows) + "\n")

    doc.append("### Noise\n")
    doc.append(
        f"The output noise is an estimate from an ngspice `.noise` analysis in the model bench "
        f"(`{rel(model_bench)}`), because ngspice devices are silent in a transient run, so no transient bench "
        f"shows it. At {model['corner']}, {number(model['noise_temp'])} °C it gives "
        f"{number(model['noise_uv'], 3)} µV rms on the ADC's 2 pF while it tracks "
        f"`ptat_out`, from {frequency_text(model['noise_band'][0])} to {frequency_text(model['noise_band'][1])}, or "
        f"{number(model['noise_c'], 3)} °C rms.\n")

    doc.append("### Start-up\n")
    startup_origin = (f"the whole run `{rel(run)}`" if startup_rerun is None else
                      f"a rerun of the startup bench at that point by `make datasheet` in `{rel(startup_rerun)}`, "
                      f"because `{rel(run)}` keeps no waveform")
    doc.append(f"![Start-up from a 10 µs supply ramp]({figures['startup'].name})\n")
    doc.append(
        "Start-up of `ptat_out` from a 10 µs supply ramp with `rst_n` held low, at "
        f"{place_text(startup_row['where'])}, "
        f"the slowest start-up of the startup row ({number(startup_row['value'], 3)} µs in `{rel(run)}`). "
        f"The waveform is from {startup_origin}. It was simulated on the {startup_source}, and that run's own "
        f"figure is {number(startup_settle, 3)} µs. The band is ±1 % of the final value.\n")

    doc.append("### Loop stability\n")
    loop_origin = (f"the whole run `{rel(run)}`" if loop_rerun is None else
                   f"a rerun of the loop bench at that point by `make datasheet` in `{rel(loop_rerun)}`, "
                   f"because `{rel(run)}` keeps no curve")
    doc.append(f"![Loop gain and phase]({figures['loop'].name})\n")
    doc.append(
        f"Gain and phase of the main PTAT loop at {place_text(loop_row['where'])}, the lowest phase margin of the "
        f"phase_margin row ({number(loop_row['value'], 3)}° in `{rel(run)}`). The curve is from "
        f"{loop_origin}, simulated on the {loop_source}. The loop crosses 0 dB at {number(crossing / 1e3, 3)} kHz with "
        f"{number(margin, 3)}° of margin read from the curve, against {number(main_margin, 3)}° printed by the "
        f"bench. The row takes the lower of this margin and that of the hold loop that runs during calibration "
        f"({number(hold_margin, 3)}° here).\n")

    doc.append("## Mismatch\n")
    offset_mean, offset_sigma = mean_sigma(offsets)
    within = sum(1 for value in offsets if abs(value) <= spread['limit'])
    worst_offset = max(offsets, key=abs)
    residual = next(row for row in result_rows if row[0] == "residual_offset")
    drift = next(row for row in result_rows if row[0] == "trim_drift")
    mirror = next(row for row in result_rows if row[0] == "mirror_mismatch_yield")
    mirror_mean, mirror_sigma = mean_sigma(mirror_errors)
    doc.append(
        "The SAR nulls the amplifier's offset at every power-up, so mismatch shows as the residual offset that "
        "the search leaves and as the mirror and resistor errors that no calibration removes.\n")
    doc.append(
        f"In the whole run `{rel(run)}` ({extracted_source}), {within} of the {len(offsets)} fixed-seed "
        f"samples at {place_text(offset_row['where'], False)} end within ±{number(spread['limit'])} mV "
        f"(residual_offset row {number(float(residual[2]['Worst']))}). Their offsets average "
        f"{signed(offset_mean)} mV with a sigma of {number(offset_sigma, 3)} mV, and the worst is "
        f"{signed(worst_offset)} mV. The model draws the comparator and DAC mismatch {spread['draws']} times "
        f"(seed {spread['seed']}) at {spread['point'][0]}, {number(spread['point'][1])} °C and finds a mean of "
        f"{signed(spread['mean'])} mV, a sigma of {number(spread['sigma'], 3)} mV and "
        f"{number(spread['share'] * 100, 3)} % of draws within the limit (`{rel(model_dir / 'spread.json')}`).\n")
    doc.append(f"![Residual offset over the mismatch samples]({figures['offset'].name})\n")
    doc.append(
        f"Residual input offset after calibration. Blue: the {len(offsets)} transistor samples of `{rel(run)}` "
        f"({extracted_source}), as a histogram on the model's bins and as ticks. Grey: the model's "
        f"{spread['draws']} draws. The vertical lines are the ±{number(spread['limit'])} mV limit."
        + (f" {outside_bins} samples lie outside the model's bins and show as ticks only." if outside_bins else "")
        + "\n")
    doc.append(
        f"With MOS and resistor mismatch on and npn13G2 mismatch off, the {len(mirror_errors)} samples at "
        f"{place_text(mirror_row['where'], False)} read with a mean temperature error of "
        f"{signed(mirror_mean)} °C and a sigma of {number(mirror_sigma, 3)} °C, and a share of "
        f"{number(float(mirror[2]['Worst']))} lies within the limit (mirror_mismatch_yield row). For the MOS "
        f"and resistor mismatch the model gives a sigma of {number(spread['mos_sigma'], 3)} °C at "
        f"{spread['output_point'][0]}, {number(spread['output_point'][1])} °C over {spread['output_draws']} "
        f"draws. For the npn13G2 pair it gives {number(spread['npn_kit_sigma'], 3)} °C with the kit's mismatch "
        "model, which draws a 10 % emitter-area sigma for every device whatever its size, and "
        f"{number(spread['npn_scaled_sigma'], 3)} °C with that mismatch scaled with the emitter geometry. With "
        "the kit's npn13G2 mismatch on, the residual-offset samples above read from "
        f"{signed(min(sample_errors))} to {signed(max(sample_errors))} °C, and no row binds that term. A code "
        "found at 0 °C still holds the residual offset within the limit at 105 °C, and the reverse, in a share "
        f"of {number(float(drift[2]['Worst']))} of the samples (trim_drift row).\n")

    doc.append("## Layout and area\n")
    doc.append("![molt_amp layout](molt_amp_layout.png)\n")
    doc.append(
        f"molt_amp with its trim DAC is drawn in Magic and measures {number(amp_area, 5)} µm² in "
        f"`{rel(amp_run)}` (`signoff run signoff/molt_amp.toml`, verdict {amp_verdict}). The other analog "
        "blocks are not drawn yet, so their areas are estimates from their devices. Each MOS counts "
        f"{number(MOS_FACTOR)} times its gate area W·L, each rppd unit its body plus {number(RESISTOR_SPACE_UM)} µm "
        f"of spacing beside it and a {number(RESISTOR_HEAD_UM)} µm contact head at each end, each cap_cmim its "
        "plate area, and each npn13G2 the kit's Magic outline grown by "
        f"{number(NPN_CLEARANCE_UM)} µm all round. The wiring-load capacitors count nothing. The same estimate "
        f"gives {number(amp_estimate, 3)} µm² for molt_amp, against {number(amp_area, 5)} µm² drawn.\n")
    area_table = [["`molt_amp` with its trim DAC", number(amp_area, 5), f"drawn, `{rel(amp_run)}`"]]
    area_table += area_rows
    area_table.append(["`molt_sar`", number(sar_area, 5),
                       f"routed die of the flow in `{rel(run)}` ({number(sar_cells, 4)} µm² of cells)"])
    total = amp_area + estimate_total + sar_area
    area_table.append(["Total", number(total, 5), "drawn, estimated and routed areas added"])
    doc.append(table(["Block", "Area (µm²)", "Method"], area_table) + "\n")
    doc.append(
        f"If the other analog blocks and the kit cells take {number(amp_area / amp_estimate, 2)} times their "
        f"estimate, as molt_amp does, the total comes to about "
        f"{number(amp_area + estimate_total * amp_area / amp_estimate + sar_area, 2)} µm².\n")

    doc.append("## Running the benches\n")
    doc.append("Each command runs from the project's root.\n")
    doc.append(table(["Command", "What it does"], [
        ["`make bench CORNER=ss VDD=1.08 T=0`", "the sensor, gain, loop and start-up benches at one point "
                                                 "(CORNER is tt, ss or ff)"],
        ["`make mc CORNER=ss VDD=1.08 T=0`", "the sensor bench on 20 fixed-seed mismatch samples, with each "
                                             "code, residual offset and temperature error"],
        ["`make layout && make extract`", "draws molt_amp with its trim DAC and prints the LVS match and the "
                                          "wiring capacitance"],
        ["`make model`", "runs the Python model and writes its records to `build/model`"],
        ["`make datasheet`", "runs the supply rejection and schematic-amplifier benches and writes this page "
                             "from the last whole run"],
    ]) + "\n")
    doc.append("`make datasheet` reads `build/signoff/molt` from `signoff run signoff/molt.toml` and "
               "`build/signoff/molt_amp` from `signoff run signoff/molt_amp.toml`, so run both first. "
               "`RUN`, `MODEL`, `MODEL_BENCH` and `AMP_RUN` name other folders.\n")

    text = "\n".join(doc)
    if re.search(r"\bnan\b|\bNone\b", text):
        raise DatasheetError("the datasheet text holds an empty value")

    # Plots and page are written only once every input has been read, so a
    # failed input leaves no new plot beside an old page.
    out.mkdir(parents=True, exist_ok=True)
    for function, *arguments in plots:
        function(*arguments)
    path = out / "datasheet.md"
    path.write_text(text)
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the last runs.")
    parser.add_argument("--run", default="build/signoff/molt", help="whole run of signoff/molt.toml")
    parser.add_argument("--model", default="build/model", help="folder with records.json and spread.json")
    parser.add_argument("--model-origin", default="",
                        help="where the model records come from, when not from make model on this tree")
    parser.add_argument("--model-bench", default="", help="folder with model.json (default RUN/spec/model/typical)")
    parser.add_argument("--amp-run", default="build/signoff/molt_amp", help="whole run of signoff/molt_amp.toml")
    parser.add_argument("--work", default="build/datasheet", help="runs of make datasheet")
    parser.add_argument("--config", default="signoff/molt.toml")
    parser.add_argument("--cell-lef", default=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                                                           "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    parser.add_argument("--allow-unmeasured", action="append", default=[], metavar="ROW",
                        help="a row that the whole run may leave unmeasured")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--plan", action="store_true",
                        help="print the bench runs that make datasheet must add, and write nothing")
    args = parser.parse_args(argv)
    try:
        if args.plan:
            for line in plan(args.run):
                print(line)
        else:
            build(args)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

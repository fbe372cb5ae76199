"""ngspice decks and output for the MOLT model"""

import math
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TROUBLE = re.compile(
    r"(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"no such vector|unable to open|undefined parameter|^\s*\.?meas\w*\s.*failed!|"
    r"too (few|many) parameters for subcircuit|operating point failed|is not available|invalid$")
SHOWMOD_MODEL = re.compile(r"^\s*model\s+(\S+)\s*$")
SHOWMOD_ROW = re.compile(r"^\s*([a-z]\w*)\s+(\S+)\s*$")


class OutputError(Exception):
    pass


def check_log(text, source):
    """Raise on the first line of a log that reports a failed simulation."""
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise OutputError(f"{source}: {line.strip()}")


def read_printed(text, names, source):
    """{name: number or None} for the named figures; None where a figure was never printed."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2])

    # A measure prints its own line and the deck may echo it again, so a
    # repeat must agree to within the echo's rounding.
    figures = {}
    for name, values in found.items():
        if not values:
            figures[name] = None
            continue
        for value in values:
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise OutputError(f"{source}: cannot read '{name} = {value}'")
        numbers = [float(value) for value in values]
        if max(numbers) - min(numbers) > 1e-5 * max(abs(number) for number in numbers):
            raise OutputError(f"{source}: {name} printed {len(values)} times with different values")
        figures[name] = numbers[0]
    return figures


def read_figures(text, names, source):
    """The named figures of a log, each a finite number."""
    check_log(text, source)
    figures = read_printed(text, names, source)
    for name, value in figures.items():
        if value is None:
            raise OutputError(f"{source}: no line '{name} = number'")
    return figures


def read_model_card(text, names, source):
    """Parameters of the one model that ngspice's showmod printed."""
    models = []
    rows = {}
    for line in text.splitlines():
        match = SHOWMOD_MODEL.match(line)
        if match:
            models.append(match[1])
            continue
        match = SHOWMOD_ROW.match(line)
        if models and match and match[1] in names:
            if match[1] in rows:
                raise OutputError(f"{source}: model parameter {match[1]} printed twice")
            rows[match[1]] = match[2]
    if len(models) != 1:
        raise OutputError(f"{source}: showmod printed {len(models)} models, not one")

    card = {}
    for name in names:
        if name not in rows:
            raise OutputError(f"{source}: showmod gave no {name}")
        if not NUMBER.fullmatch(rows[name]) or not math.isfinite(float(rows[name])):
            raise OutputError(f"{source}: cannot read model parameter {name} = {rows[name]}")
        card[name] = float(rows[name])
    return card


def read_density(path):
    """Frequency and noise density columns that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no noise density file")
    frequency = []
    density = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise OutputError(f"{path}:{number}: expected two numbers, got '{line.strip()}'")
        value_f, value_d = float(fields[0]), float(fields[1])
        if not (math.isfinite(value_f) and math.isfinite(value_d)) or value_d < 0:
            raise OutputError(f"{path}:{number}: bad point '{line.strip()}'")
        if frequency and value_f <= frequency[-1]:
            raise OutputError(f"{path}:{number}: frequency does not rise")
        frequency.append(value_f)
        density.append(value_d)
    if len(frequency) < 2:
        raise OutputError(f"{path}: fewer than two points")
    return frequency, density


def integrate_noise(frequency, density, low_hz, high_hz):
    """RMS of a density in V/sqrt(Hz) over low_hz to high_hz.

    v_rms^2 = integral of S(f)^2 df, trapezoids in f. The band must lie inside
    the analysis range; the edges are interpolated in log f.
    """
    if not low_hz < high_hz:
        raise OutputError(f"empty band {low_hz:g} to {high_hz:g} Hz")
    if low_hz < frequency[0] or high_hz > frequency[-1]:
        raise OutputError(f"band {low_hz:g} to {high_hz:g} Hz lies outside the analysis, "
                          f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    def at(target):
        for index in range(1, len(frequency)):
            if frequency[index] >= target:
                f0, f1 = frequency[index - 1], frequency[index]
                share = math.log(target / f0) / math.log(f1 / f0)
                return density[index - 1] + share * (density[index] - density[index - 1])
        return density[-1]

    points = [(low_hz, at(low_hz))]
    points += [(f, d) for f, d in zip(frequency, density) if low_hz < f < high_hz]
    points.append((high_hz, at(high_hz)))
    power = sum((f1 - f0) * (d0 * d0 + d1 * d1) / 2 for (f0, d0), (f1, d1) in zip(points, points[1:]))
    return math.sqrt(power)


def largest_difference(first, second):
    """Index and signed value of the largest difference first - second."""
    if len(first) != len(second) or not first:
        raise OutputError(f"cannot compare {len(first)} values with {len(second)}")
    differences = [a - b for a, b in zip(first, second)]
    index = max(range(len(differences)), key=lambda k: abs(differences[k]))
    return index, differences[index]


def header_params(header):
    """The .param values of a signoff header, less the supply."""
    params = {}
    for line in header.splitlines():
        if re.match(r"(?i)\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = value
    params.pop("vdd", None)
    return params


def set_params(lines, values, source):
    """Rewrite a deck's own .param defaults, each of which must be defined exactly once."""
    counts = dict.fromkeys(values, 0)
    changed = []
    for line in lines:
        if re.match(r"(?i)\s*\.param\s", line):
            for name, value in values.items():
                line, count = re.subn(rf"(?i)(?<=\s){name}\s*=\s*[^\s{{}}]+", f"{name}={value}", line)
                counts[name] += count
        changed.append(line)
    wrong = [name for name, count in counts.items() if count != 1]
    if wrong:
        raise OutputError(f"{source}: {', '.join(wrong)} must be defined exactly once")
    return changed


def run_ngspice(deck, log):
    """Run a deck in batch mode in its own folder and return its log."""
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise OutputError(f"{deck.name}: ngspice did not start: {error}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        raise OutputError(f"{deck.name}: ngspice exited with {done.returncode} ({tail[0].strip()}); see {log}")
    return text


def read_slope(path):
    """The slope constant S in V/K, defined once in a deck include."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no slope file")
    found = re.findall(rf"(?im)^\s*\.param\s+slope_v_per_k\s*=\s*({NUMBER.pattern})\s*$", path.read_text())
    if len(found) != 1:
        raise OutputError(f"{path}: slope_v_per_k is defined {len(found)} times, not once")
    return float(found[0])


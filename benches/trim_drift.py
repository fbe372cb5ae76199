#!/usr/bin/env python3
"""MOLT trim drift bench"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ngspice_io  # noqa: E402

SENSOR_DECK = ROOT / "benches" / "sensor.sp"
COLD_C = 0.0
HOT_C = 105.0
LIMIT_MV = 0.3
CODE_BITS = 7

# The sensor deck includes the kit's standard-cell netlist by name, and the
# netlist that signoff hands over already holds those cells.
KIT_INCLUDE = re.compile(r"(?i)^\s*\.inc\w*\s+['\"]?\S*sg13g2_stdcell\.spice")

# The npn area and one PMOS threshold shift are read back before the
# transient, so that the four runs of a sample can be shown to share one draw.
DRAWS = {
    "draw_q1_area": "@q.xdut.xcore.xq1.qnpn13g2[area]",
    "draw_mpa_delvto": "@n.xdut.xcore.xmpa.nsg13_lv_pmos[delvto]",
}

ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
CONTROL = re.compile(r"(?is)^\.control\s*$.*?^\.endc\s*$", re.M)

# Starting point of the forced-code operating point
# The core's Vbe falls about 1.85 mV/K from 0.75 V at 0 C, and delta-Vbe is
# near 0.2 mV/K. The npn13G2 thermal nodes start at zero rise, because the
# self-heating model returned NaN when gmin stepping started them elsewhere.
VBE_0C_V = 0.75
VBE_SLOPE_V_PER_K = -1.85e-3
DVBE_V_PER_K = 0.2e-3
R1_UNITS = ("xr1a", "xr1b", "xr1c", "xr1d")
CORE_UNITS = ("xq1", "xq8nw", "xq8n", "xq8ne", "xq8w", "xq8e", "xq8sw", "xq8s", "xq8se")


class BenchError(Exception):
    pass


def say(message):
    print(f"trim_drift: {message}", flush=True)


def read_figures(text, names, source):
    """The named figures of a log, each a finite number."""
    try:
        return ngspice_io.read_figures(text, names, source)
    except ngspice_io.OutputError as error:
        raise BenchError(str(error)) from None


def read_sensor_log(text, temp_c, source):
    """Code, residual offset and mismatch draw of one sensor run at temp_c."""
    try:
        ngspice_io.check_log(text, source)
    except ngspice_io.OutputError as error:
        raise BenchError(str(error)) from None

    # check the temperature that ran
    temps = {float(value) for value in ANALYSIS.findall(text)}
    if not temps:
        raise BenchError(f"{source}: ngspice ran no analysis")
    if any(abs(temp - temp_c) > 0.01 for temp in temps):
        ran = ", ".join(f"{temp:g}" for temp in sorted(temps))
        raise BenchError(f"{source}: ran at {ran} C, not {temp_c:g} C")

    figures = read_figures(text, ["code", "offset_mv", "die_temp_c", "r1_ohm", *DRAWS], source)
    if abs(figures["die_temp_c"] - temp_c) > 0.01:
        raise BenchError(f"{source}: die_temp_c is {figures['die_temp_c']:g}, not {temp_c:g}")
    code = figures["code"]
    if code != int(code) or not 0 <= code < 2 ** CODE_BITS:
        raise BenchError(f"{source}: code {code:g} is not a {CODE_BITS}-bit code")
    figures["code"] = int(code)
    return figures


def worst_offset(first_mv, second_mv):
    return max(abs(first_mv), abs(second_mv))


def set_params(lines, values, source):
    try:
        return ngspice_io.set_params(lines, values, source)
    except ngspice_io.OutputError as error:
        raise BenchError(str(error)) from None


def sensor_deck(sensor_text, header_path, netlist_path, temp_c, code, title, transient=False):
    """A sensor deck on signoff's header and netlist at temp_c, with the SAR's code or a forced one."""
    header = Path(header_path).read_text()
    lines = sensor_text.replace("$ROOT", str(ROOT)).splitlines()
    body = [line for line in lines[1:] if not KIT_INCLUDE.match(line) and line.strip().lower() != ".end"]

    # carry the header's parameters into the deck's own defaults
    params = {name: value for name, value in ngspice_io.header_params(header).items()
              if re.search(rf"(?im)^\s*\.param\s.*(?<=\s){name}\s*=", "\n".join(body))}
    forced = {"forced": 0 if code is None else 1}
    for bit in range(CODE_BITS):
        forced[f"fcode{bit}"] = 0 if code is None else (code >> bit) & 1
    if set(forced) & set(params):
        raise BenchError(f"the header sets {', '.join(sorted(set(forced) & set(params)))}, which this bench sets itself")
    body = set_params(body, params | forced, SENSOR_DECK.name)

    # The header's .temp is the row's, and the .temp that follows it wins.
    probe = [".control"]
    for name, vector in DRAWS.items():
        probe += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    probe.append(".endc")
    if code is not None and not transient:
        body = forced_operating_point(body, temp_c, code)
    return "\n".join([title, f'.include "{header_path}"', f".temp {temp_c:g}",
                      f'.include "{netlist_path}"', *probe, *body, ".end", ""])


def forced_operating_point(body, temp_c, code):
    """The sensor body with its transient replaced by an operating point at a forced code."""
    text = "\n".join(body)
    if len(CONTROL.findall(text)) != 1:
        raise BenchError(f"{SENSOR_DECK.name} must hold exactly one .control block")

    vbe = VBE_0C_V + VBE_SLOPE_V_PER_K * temp_c
    dvbe = DVBE_V_PER_K * (temp_c + 273.15)
    thermal = " ".join(f"v(xdut.xcore.{unit}.t)=0" for unit in CORE_UNITS)
    control = "\n".join([
        f".nodeset v(xdut.va)={vbe:.4f} v(xdut.vb)={vbe:.4f} v(xdut.xcore.ne)={vbe - dvbe:.4f}",
        f".nodeset {thermal}",
        ".control",
        "set num_threads=1",
        "option reltol=1e-6 rshunt=1e12",
        "op",
        "let offset_mv = 1e3*(v(xdut.inp) - v(xdut.inn))",
        "let die_temp_c = v(tk)",
        f"let code = {code}",
        "let r1_ohm = " + " + ".join(f"@n.xdut.xcore.{unit}.nr1[r_dc]" for unit in R1_UNITS),
        'echo "die_temp_c = $&die_temp_c"',
        'echo "r1_ohm = $&r1_ohm"',
        'echo "code = $&code"',
        'echo "offset_mv = $&offset_mv"',
        ".endc",
    ])
    return CONTROL.sub(lambda match: control, text).splitlines()


def run_deck(name, temp_c, code, setup, mode, transient=False):
    """Run one sensor deck in the work folder and read its log."""
    title = f"MOLT trim drift: sensor at {temp_c:g} C, {mode}"
    deck = setup["work"] / f"{name}.sp"
    log = setup["work"] / f"{name}.log"
    deck.write_text(sensor_deck(setup["sensor"], setup["header"], setup["netlist"], temp_c, code, title, transient))
    say(f"{name}: sensor at {temp_c:g} C, {mode} ({deck.name})")

    try:
        text = ngspice_io.run_ngspice(deck, log)
    except ngspice_io.OutputError as error:
        raise BenchError(str(error)) from None
    return read_sensor_log(text, temp_c, str(log))


def run_sensor(name, temp_c, code, setup):
    """A sensor run with the SAR's search, or at a forced code."""
    if code is None:
        figures = run_deck(name, temp_c, None, setup, "SAR search")
        say(f"{name}: the SAR found code {figures['code']}, offset {figures['offset_mv']:.4f} mV")
        return figures

    # Fall back to the forced-code transient when the operating point fails
    # The npn13G2 self-heating model can return NaN in ngspice's gmin and
    # source stepping. The sensor transient forces the same code through its
    # pins, and its code figure is the idle SAR's, so the forced code is kept.
    try:
        figures = run_deck(name, temp_c, code, setup, f"operating point at code {code}")
        figures["transient"] = 0
    except BenchError as error:
        say(f"{name}: the operating point failed ({error})")
        figures = run_deck(f"{name}_transient", temp_c, code, setup, f"transient at code {code}", transient=True)
        figures["code"] = code
        figures["transient"] = 1
    say(f"{name}: offset {figures['offset_mv']:.4f} mV with code {code}")
    return figures


def main():
    try:
        setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "work": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this bench through signoff", flush=True)
        return 2
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"corner {corner}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V, mismatch seed {seed}; "
        f"the row's {os.environ.get('SIGNOFF_TEMP', '?')} C is replaced by {COLD_C:g} and {HOT_C:g} C")

    try:
        setup["sensor"] = SENSOR_DECK.read_text()

        # calibrate cold, read hot
        cold = run_sensor("cold_cal", COLD_C, None, setup)
        cold_to_hot = run_sensor("cold_code_hot", HOT_C, cold["code"], setup)

        # calibrate hot, read cold
        hot = run_sensor("hot_cal", HOT_C, None, setup)
        hot_to_cold = run_sensor("hot_code_cold", COLD_C, hot["code"], setup)

        # check that every run drew the same mismatch
        runs = (cold, cold_to_hot, hot, hot_to_cold)
        for name in DRAWS:
            if len({run[name] for run in runs}) != 1:
                raise BenchError(f"the four runs of this sample read different values of {name}")
    except (BenchError, OSError) as error:
        print(f"error: {error}", flush=True)
        return 1

    worst = worst_offset(cold_to_hot["offset_mv"], hot_to_cold["offset_mv"])
    passed = int(worst <= LIMIT_MV)
    say(f"worst offset {worst:.4f} mV against {LIMIT_MV} mV, {'pass' if passed else 'FAIL'}")
    print(f"cold_r1_ohm = {cold['r1_ohm']:.6g}")
    print(f"hot_r1_ohm = {hot['r1_ohm']:.6g}")
    print(f"cold_code = {cold['code']}")
    print(f"hot_code = {hot['code']}")
    print(f"cold_cal_offset_mv = {cold['offset_mv']:.6g}")
    print(f"hot_cal_offset_mv = {hot['offset_mv']:.6g}")
    print(f"cold_to_hot_offset_mv = {cold_to_hot['offset_mv']:.6g}")
    print(f"hot_to_cold_offset_mv = {hot_to_cold['offset_mv']:.6g}")
    print(f"drift_offset_mv = {worst:.6g}")
    print(f"forced_transients = {cold_to_hot['transient'] + hot_to_cold['transient']}")
    print(f"drift_pass = {passed}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

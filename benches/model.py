#!/usr/bin/env python3
"""MOLT model bench"""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import molt_model  # noqa: E402
from model.ngspice_io import (OutputError, header_params, integrate_noise,  # noqa: E402
                              largest_difference, read_density, read_figures, read_model_card,
                              read_slope, run_ngspice, set_params)

TEMPS_C = (0.0, 27.0, 55.0, 80.0, 105.0)
NOISE_TEMP_C = 27.0
PGATE_HOLD_V = 1e-3
NOISE_BAND_HZ = (10.0, 1.0e8)
POOL = 5

# The decks include the kit's standard cells by name, and the netlist that
# signoff hands over already holds them.
KIT_INCLUDE = re.compile(r"(?i)^\s*\.inc\w*\s+['\"]?\S*sg13g2_stdcell\.spice")
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")

FIGURES = {
    "core_char": ["vbe_v", "dvbe_v", "dvbe_cool_v", "dvbe_cool_2x_v", "current_a"],
    "comparator": ["threshold_uv", "dac_step_mv", "balance_64_uv"],
    "closed": ["vptat_v", "vin_v", "dvbe_v", "vr1_v", "r1_ohm", "rout_ohm", "ictat_a"],
    "gain": ["offset_uv", "gain_db", "pgate_v", "target_v"],
    "noise": ["vptat_v", "noise_total_uv"],
    "sensor": ["temp_error_c", "vptat_v", "code", "offset_mv", "die_temp_c", "r1_ohm"],
}
CARD = ["nf", "tnf", "ver", "re"]


class BenchError(Exception):
    pass


def say(message):
    print(f"model: {message}", flush=True)


def deck_text(bench, temp_c, params, setup):
    """A bench deck on signoff's header and netlist at temp_c."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [line for line in lines[1:]
            if not KIT_INCLUDE.match(line) and line.strip().lower() != ".end"]
    if params:
        body = set_params(body, params, source.name)

    # The header's .temp is the row's, and the .temp that follows it wins.
    title = f"MOLT model: {bench} at {temp_c:g} C"
    return "\n".join([title, f'.include "{setup["header"]}"', f".temp {temp_c:g}",
                      f'.include "{setup["netlist"]}"', *body, ".end", ""])


def run_deck(bench, temp_c, setup, params=None):
    """Run one deck in the work folder and read its figures."""
    name = f"{bench}_{temp_c:g}c"
    deck = setup["work"] / f"{name}.sp"
    log = setup["work"] / f"{name}.log"
    deck.write_text(deck_text(bench, temp_c, params, setup))
    say(f"{name}: running {deck.name}")
    text = run_ngspice(deck, log)

    temps = {float(value) for value in ANALYSIS.findall(text)}
    if not temps or any(abs(temp - temp_c) > 0.01 for temp in temps):
        raise BenchError(f"{log}: ran at {sorted(temps)} C, not {temp_c:g} C")
    figures = read_figures(text, FIGURES[bench], str(log))
    if bench == "core_char":
        figures.update(read_model_card(text, CARD, str(log)))
    say(f"{name}: done")
    return figures


def simulate(setup):
    """Every block run of the model and the transistors' own sensor runs."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=POOL) as pool:

        # block benches at each temperature
        for temp in TEMPS_C:
            for bench in ("core_char", "comparator"):
                jobs[bench, temp] = pool.submit(run_deck, bench, temp, setup)
        jobs["gain"] = pool.submit(run_deck, "gain", setup["gain_temp"], setup)
        jobs["noise", NOISE_TEMP_C] = pool.submit(run_deck, "noise", NOISE_TEMP_C, setup)

        # transistors, as the temperature rows run them
        for temp in TEMPS_C:
            jobs["sensor", temp] = pool.submit(run_deck, "sensor", temp, setup)

        # closed loop at the code that the model's search finds
        for temp in TEMPS_C:
            comparator = jobs["comparator", temp].result()
            code = molt_model.sar_code(comparator["threshold_uv"] * 1e-6, comparator["dac_step_mv"] * 1e-3)
            jobs["closed", temp] = pool.submit(run_deck, "closed", temp, setup, {"code": code})

        return {key: job.result() for key, job in jobs.items()}


def main():
    try:
        setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "work": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this bench through signoff", flush=True)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"corner {corner}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V; the gain bench runs at the row's "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C and the others at {', '.join(f'{temp:g}' for temp in TEMPS_C)} C")

    try:
        extra = sorted(header_params(Path(setup["header"]).read_text()))
        if extra:
            raise BenchError(f"the header sets {', '.join(extra)}, which this bench does not carry")
        slope = read_slope(ROOT / "benches" / "slope.inc")
        setup["gain_temp"] = float(os.environ["SIGNOFF_TEMP"])
        runs = simulate(setup)

        # The gain bench's servo can settle on a wrong operating point, and
        # then its figures say nothing about the loop.
        gain = runs["gain"]
        if abs(gain["pgate_v"] - gain["target_v"]) > PGATE_HOLD_V:
            raise BenchError(f"the gain bench at {setup['gain_temp']:g} C left pgate at {gain['pgate_v']:.4f} V "
                             f"against its closed-loop level {gain['target_v']:.4f} V")

        # model at each temperature
        results = []
        for temp in TEMPS_C:
            blocks = {"core": runs["core_char", temp], "comparator": runs["comparator", temp],
                      "closed": runs["closed", temp],
                      "gain": runs["gain"]}
            result = molt_model.temperature_error(blocks, temp, slope)
            sensor = runs["sensor", temp]
            if abs(sensor["die_temp_c"] - temp) > 0.01:
                raise BenchError(f"the sensor run at {temp:g} C read die_temp_c {sensor['die_temp_c']:g}")
            result["transistor_error_c"] = sensor["temp_error_c"]
            result["transistor_code"] = int(sensor["code"])
            result["transistor_offset_mv"] = sensor["offset_mv"]
            results.append(result)
            say(f"{temp:5.1f} C: model {result['error_c']:+.3f} C at code {result['code']}, "
                f"transistors {sensor['temp_error_c']:+.3f} C at code {int(sensor['code'])}")

        # noise over the ADC's band
        frequency, density = read_density(setup["work"] / "noise_density.txt")
        noise_v = integrate_noise(frequency, density, *NOISE_BAND_HZ)
        noise_c = molt_model.noise_temperature(noise_v, slope)
    except KeyError as error:
        print(f"error: {error.args[0]} is missing", flush=True)
        return 1
    except (BenchError, OutputError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"error: {error}", flush=True)
        return 1

    model_errors = [result["error_c"] for result in results]
    transistor_errors = [result["transistor_error_c"] for result in results]
    index, difference = largest_difference(model_errors, transistor_errors)
    say(f"largest difference {difference:+.3f} C at {TEMPS_C[index]:g} C")

    summary = {
        "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS"),
        "vdd_v": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "source": "model with parameters from block simulations at this corner "
                  "(molt_amp as signoff's netlist gives it, every other block schematic)",
        "slope_mv_per_k": slope * 1e3,
        "temps_c": list(TEMPS_C),
        "model_temp_error_c": model_errors,
        "transistor_temp_error_c": transistor_errors,
        "agreement_c": abs(difference),
        "codes": [result["code"] for result in results],
        "transistor_codes": [result["transistor_code"] for result in results],
        "input_error_uv": [result["input_v"] * 1e6 for result in results],
        "transistor_offset_uv": [result["transistor_offset_mv"] * 1e3 for result in results],
        "terms_c": {name: [result["terms_c"][name] for result in results] for name in results[0]["terms_c"]},
        "parameters": {name: [result[name] for result in results]
                       for name in ("mirror_ratio", "emitter_resistance_ohm", "ideality", "nf",
                                    "reverse_early_share", "reverse_early_estimate", "self_heating_v",
                                    "per_volt_c", "output_level_shift_v")},
        "gain_db": runs["gain"]["gain_db"],
        "gain_temp_c": setup["gain_temp"],
        "noise": {"vrms_uv": noise_v * 1e6, "temp_rms_c": noise_c, "band_hz": list(NOISE_BAND_HZ),
                  "temp_c": NOISE_TEMP_C, "analysis_total_uv": runs["noise", NOISE_TEMP_C]["noise_total_uv"]},
    }
    (setup["work"] / "model.json").write_text(json.dumps(summary, indent=1) + "\n")

    for temp, result in zip(TEMPS_C, results):
        label = f"{temp:g}".replace(".", "p")
        print(f"error_{label}c = {result['error_c']:.6g}")
        print(f"transistor_error_{label}c = {result['transistor_error_c']:.6g}")
    print(f"r1_ohm = {runs['sensor', NOISE_TEMP_C]['r1_ohm']:.6g}")
    print(f"noise_uv_rms = {noise_v * 1e6:.6g}")
    print(f"noise_c_rms = {noise_c:.6g}")
    print(f"agreement_c = {abs(difference):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

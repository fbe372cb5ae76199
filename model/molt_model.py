"""MOLT sensor model"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
EMITTER_RATIO = 8
CODE_BITS = 7
MID_CODE = 1 << (CODE_BITS - 1)
NOMINAL_C = 27.0


# bipolar pair

def thermal_voltage(temp_c):
    """Vt = kT/q"""
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def ideal_dvbe(temp_c):
    """dVbe = Vt ln 8 for an ideal diode pair at equal currents"""
    return thermal_voltage(temp_c) * math.log(EMITTER_RATIO)


def emitter_resistance(core):
    """Re = (dVbe(2 I0) - dVbe(I0)) / ((1 - 1/8) I0), both without self-heating

    Q1 carries I0 through Re and each Q8 unit I0/8, so Re adds (7/8) Re I to
    dVbe, while the logarithmic part does not move with the current.
    """
    share = 1 - 1 / EMITTER_RATIO
    return (core["dvbe_cool_2x_v"] - core["dvbe_cool_v"]) / (share * core["current_a"])


def apparent_ideality(core, temp_c):
    """n = (dVbe(I0) - (7/8) Re I0) / (Vt ln 8), self-heating off"""
    share = 1 - 1 / EMITTER_RATIO
    resistive = share * emitter_resistance(core) * core["current_a"]
    return (core["dvbe_cool_v"] - resistive) / ideal_dvbe(temp_c)


def model_nf(core, temp_c):
    """nf(T) = NF (1 + TNF (T - Tnom)), the VBIC forward emission coefficient"""
    return core["nf"] * (1 + core["tnf"] * (temp_c - NOMINAL_C))


def reverse_early_share(core, temp_c):
    """e = n / nf(T) - 1, the part of the ideality that nf does not explain

    The reverse Early voltage VER scales the transport current by about
    1 - Vbe/VER, which raises the slope of Vbe against ln I by about Vt/VER.
    """
    return apparent_ideality(core, temp_c) / model_nf(core, temp_c) - 1


def reverse_early_estimate(core, temp_c):
    """e ~ nf Vt / (VER - Vbe), first order, for comparison only"""
    return model_nf(core, temp_c) * thermal_voltage(temp_c) / (core["ver"] - core["vbe_v"])


def self_heating(core):
    """dV_sh = dVbe(selft on) - dVbe(selft off) at I0

    Q1 dissipates eight times the power of a Q8 unit, so it runs warmer and its
    Vbe drops. The rise scales with the power, so with the current.
    """
    return core["dvbe_v"] - core["dvbe_cool_v"]


# loop and search

def sar_search(comp_high):
    """Final code of the 7-bit search of rtl/molt_sar.sv

    comp_high(code) is the comparator's decision with that code applied. A
    high comp keeps the trial bit, as the code must still rise.
    """
    code = MID_CODE
    trial = MID_CODE
    for _ in range(CODE_BITS):
        code = (code if comp_high(code) else code & ~trial) | (trial >> 1)
        trial >>= 1
    return code


def sar_code(threshold_v, step_v):
    """Code that the search ends on with the inputs shorted

    The comparator reads high while its threshold at the trial code,
    thr(c) = thr(64) + (64 - c) step, lies above zero.
    """
    return sar_search(lambda code: search_residual(threshold_v, step_v, code) > 0)


def search_residual(threshold_v, step_v, code):
    """thr(c) = thr(64) + (64 - c) step, what the search leaves at its code"""
    return threshold_v + (MID_CODE - code) * step_v


def comparator_error(comparator):
    """balance(64) - thr(64), the static balance less the clocked decision level"""
    return comparator["balance_64_uv"] * 1e-6 - comparator["threshold_uv"] * 1e-6


def finite_gain_error(gain, comparator):
    """V_A = dV_out / A = V_hold(64) - balance(64)

    The input that holds pgate at its closed-loop level (gain bench) less the
    input that balances the first stage (comparator bench). It is the output's
    distance from the comparator's balance level over the amplifier's gain.
    """
    return gain["offset_uv"] * 1e-6 - comparator["balance_64_uv"] * 1e-6


def output_level_shift(gain, comparator):
    """dV_out = V_A A, the level that the finite-gain term stands for"""
    return finite_gain_error(gain, comparator) * 10 ** (gain["gain_db"] / 20)


def input_error(blocks):
    """V_in = thr(c) + (balance - thr) + V_A + V_rest = V_cl(c)

    V_cl(c) is the input of the closed loop at the search's code (closed-loop
    deck). V_rest is what the three named terms leave of it: the hold
    amplifier on pgate, the trim bias at its own level rather than the gain
    bench's fixed sink, and the gain bench's nominal temperature.
    """
    comparator = blocks["comparator"]
    threshold = comparator["threshold_uv"] * 1e-6
    step = comparator["dac_step_mv"] * 1e-3
    code = sar_code(threshold, step)
    terms = {
        "search_residual": search_residual(threshold, step, code),
        "comparator_threshold": comparator_error(comparator),
        "finite_gain": finite_gain_error(blocks["gain"], comparator),
    }
    terms["closed_loop_rest"] = blocks["closed"]["vin_v"] - sum(terms.values())
    return code, terms


# output branch

def mirror_ratio(closed):
    """m = (V_ptat / R_out - I_ctat) / (V_R1 / R1), from the closed loop's operating point"""
    core_current = closed["vr1_v"] / closed["r1_ohm"]
    return (closed["vptat_v"] / closed["rout_ohm"] - closed["ictat_a"]) / core_current


def effective_r1(core, closed):
    """R_eff = R1 - (7/8) Re - dV_sh/I0, as Re and self-heating move dVbe with the current"""
    share = 1 - 1 / EMITTER_RATIO
    return closed["r1_ohm"] - share * emitter_resistance(core) - self_heating(core) / core["current_a"]


def core_current(core, closed, temp_c, input_v):
    """I = (n Vt ln 8 + V_in) / R_eff, from I R1 = dVbe(I) + V_in"""
    return (apparent_ideality(core, temp_c) * ideal_dvbe(temp_c) + input_v) / effective_r1(core, closed)


def ptat_voltage(core, closed, temp_c, input_v):
    """V_ptat = R_out (m I + I_ctat)"""
    current = core_current(core, closed, temp_c, input_v)
    return closed["rout_ohm"] * (mirror_ratio(closed) * current + closed["ictat_a"])


def reading_c(ptat_v, slope_v_per_k):
    """T_read = V_ptat / S - 273.15"""
    return ptat_v / slope_v_per_k - ZERO_CELSIUS


def temperature_error(blocks, temp_c, slope_v_per_k):
    """Model temperature error T_read - T and its terms in C at one temperature"""
    core = blocks["core"]
    closed = blocks["closed"]
    code, inputs = input_error(blocks)
    input_v = sum(inputs.values())
    ptat = ptat_voltage(core, closed, temp_c, input_v)
    error = reading_c(ptat, slope_v_per_k) - temp_c

    # Each voltage term goes through the output gain dT/dV = R_out m / (S R1).
    # Re and self-heating lower the effective R1, so they scale all of them.
    resistive = (1 - 1 / EMITTER_RATIO) * emitter_resistance(core)
    heating = self_heating(core) / core["current_a"]
    effective = effective_r1(core, closed)
    per_volt = closed["rout_ohm"] * mirror_ratio(closed) / (closed["r1_ohm"] * slope_v_per_k)
    vt_ln8 = ideal_dvbe(temp_c)
    drive = apparent_ideality(core, temp_c) * vt_ln8 + input_v
    terms = {
        "ideal_pair_and_ratios": per_volt * vt_ln8 - (temp_c + ZERO_CELSIUS),
        "nf": per_volt * (model_nf(core, temp_c) - 1) * vt_ln8,
        "reverse_early": per_volt * (apparent_ideality(core, temp_c) - model_nf(core, temp_c)) * vt_ln8,
        "vbe_share": closed["rout_ohm"] * closed["ictat_a"] / slope_v_per_k,
    }
    for name, value in inputs.items():
        terms[name] = per_volt * value
    terms["emitter_resistance"] = per_volt * drive * resistive / effective
    terms["self_heating"] = per_volt * drive * heating / effective
    return {"error_c": error, "ptat_v": ptat, "code": code, "input_v": input_v,
            "inputs_v": inputs, "terms_c": terms, "per_volt_c": per_volt * closed["r1_ohm"] / effective,
            "mirror_ratio": mirror_ratio(closed),
            "emitter_resistance_ohm": emitter_resistance(core),
            "ideality": apparent_ideality(core, temp_c), "nf": model_nf(core, temp_c),
            "reverse_early_share": reverse_early_share(core, temp_c),
            "reverse_early_estimate": reverse_early_estimate(core, temp_c),
            "self_heating_v": self_heating(core),
            "output_level_shift_v": output_level_shift(blocks["gain"], blocks["comparator"])}


def noise_temperature(noise_v, slope_v_per_k):
    """T_rms = v_rms / S"""
    return noise_v / slope_v_per_k

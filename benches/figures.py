#!/usr/bin/env python3
"""Figures that need more than an ngspice measure, computed from the file a deck writes."""

import math
import os
import re
import sys

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WINDOWS = (1, 2)


def read_values(path):
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            where = f"{path}:{number}"
            parts = [part for part in line.split() if part != "="]
            if len(parts) != 2:
                raise ValueError(f"{where}: expected 'name value' or 'name = value', got {line.strip()!r}")
            name, text = parts
            if not NAME.fullmatch(name):
                raise ValueError(f"{where}: {name!r} is not a name")
            if name in values:
                raise ValueError(f"{where}: {name} is given twice")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{where}: {name} is {text!r}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{where}: {name} is not a finite number")
            values[name] = value
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def need(values, name):
    if name not in values:
        raise ValueError(f"no value named {name}")
    return values[name]


def largest(values, prefix):
    """The largest of the values whose names start with prefix."""
    chosen = [value for name, value in values.items() if name.startswith(prefix)]
    if not chosen:
        raise ValueError(f"no value named {prefix}*")
    return max(chosen)


# Interferer

def separate_tone(outputs, step_deg):
    """DC and tone amplitude from three window outputs o_k = D + a cos(k step) + b sin(k step)."""
    first, second, third = outputs
    step = math.radians(step_deg)
    if abs(math.sin(step)) < 0.1:
        raise ValueError("the phase step must be well away from 0 and 180 degrees")
    cos1, sin1 = math.cos(step), math.sin(step)
    cos2, sin2 = math.cos(2.0 * step), math.sin(2.0 * step)

    # differences from the first window remove D
    rise1 = second - first
    rise2 = third - first
    det = (cos1 - 1.0) * sin2 - sin1 * (cos2 - 1.0)
    a = (rise1 * sin2 - sin1 * rise2) / det
    b = ((cos1 - 1.0) * rise2 - (cos2 - 1.0) * rise1) / det
    return math.hypot(a, b), first - a


def quadrature_tone(first, second, third):
    """DC and tone amplitude from windows at tone phases 0, 90 and 180 degrees."""
    dc = 0.5 * (first + third)
    return math.hypot(first - dc, second - dc), dc


def rejection_db(carrier, carrier_scale, tone):
    """Rejection of a tone against a carrier scaled up to the tone's amplitude, in dB."""
    if tone == 0.0:
        raise ValueError("the tone gave no output, so the rejection is undefined")
    if carrier == 0.0:
        raise ValueError("the carrier gave no output, so the rejection is undefined")
    return 20.0 * math.log10(abs(carrier) * carrier_scale / abs(tone))


def tone_figures(values, tone, dc):
    carrier_scale = need(values, "carrier_scale")
    if carrier_scale <= 0.0:
        raise ValueError(f"carrier_scale is {carrier_scale:g}, not positive")
    carrier = need(values, "carrier") - dc
    return {
        "tone_mv": 1e3 * tone,
        "carrier_mv": 1e3 * carrier,
        "dc_mv": 1e3 * dc,
        "rejection_db": rejection_db(carrier, carrier_scale, tone),
    }


def tone_outputs(values):
    return [need(values, f"tone_{k}") for k in (1, 2, 3)]


def interferer(values):
    tone, dc = separate_tone(tone_outputs(values), need(values, "phase_step_deg"))
    figures = tone_figures(values, tone, dc)
    figures["integrator_peak_v"] = largest(values, "peak_")
    if any(value < 0.0 for name, value in values.items() if name.startswith("peak_")):
        raise ValueError("a peak_* value is negative, so it is not a peak excursion")
    return figures


def interferer_quadrature(values):
    tone, dc = quadrature_tone(*tone_outputs(values))
    return tone_figures(values, tone, dc)


# Drift at X
# Path k samples at the end of slot k with weight w_k, and both transmitters step through the same s_k,
# so one LSB of imbalance gives lsb_x * sum(w_k s_k) a period at the integrators, while a ramp at X of r
# a slot gives r * sum(w_k k): the weights cancel a constant but not a ramp.
WEIGHTS = {1: 0.7, 2: 1.0, 3: 0.7, 5: -0.7, 6: -1.0, 7: -0.7}
# slots between the centres of the P1 and P16 averages of X
DRIFT_SLOTS = 120


def drift_bias_lsb(drift, lsb_x, sign=1.0):
    """A window's output moved by a linear drift of X, in LSB, positive toward up.

    sign is the output's sign for up, -1 at polarity 1: the ramp's output keeps its sign while the
    transmitters' steps are negated.
    """
    if not lsb_x > 0.0:
        raise ValueError(f"lsb_x is {lsb_x:g}, not a positive voltage")
    ramp = drift / DRIFT_SLOTS
    ramp_gain = sum(weight * slot for slot, weight in WEIGHTS.items())
    code_gain = sum(weight * weight for weight in WEIGHTS.values())
    return sign * ramp * ramp_gain / (lsb_x * code_gain)


# Window decisions

def threshold_code(code_low, output_low, code_high, output_high):
    """Code at which the window output crosses zero, interpolated between two windows."""
    if code_low == code_high:
        raise ValueError("the two windows must be at different codes")
    if output_low == output_high:
        raise ValueError("equal window outputs give no crossing")
    return code_low + (code_high - code_low) * output_low / (output_low - output_high)


def latch_fired(on_low, op_low, vdd):
    """True when exactly one StrongARM output fell below half the supply."""
    return (on_low < 0.5 * vdd) != (op_low < 0.5 * vdd)


def window_decided(expect_up, output, decision, on_low, op_low, vdd, vddd):
    # DEC_OUT resets to 0, so a down decision alone proves nothing without the latch and the sign
    if not latch_fired(on_low, op_low, vdd):
        return False
    if (decision > 0.5 * vddd) != expect_up:
        return False
    return output > 0.0 if expect_up else output < 0.0


def window_code(values, index):
    code = need(values, f"code_{index}")
    if code < 0 or code != int(code):
        raise ValueError(f"code_{index} is {code:g}, not a code")
    return int(code)


def output_sign(values):
    """The window output's sign for up: at polarity 1 both transmitters are negated."""
    polarity = need(values, "polarity")
    if polarity not in (0.0, 1.0):
        raise ValueError(f"polarity is {polarity:g}, not 0 or 1")
    return 1.0 - 2.0 * polarity


def window(values):
    vdd = need(values, "vdd")
    vddd = need(values, "vddd")
    if vdd <= 0.0 or vddd <= 0.0:
        raise ValueError("vdd and vddd must be positive")
    sign = output_sign(values)
    lsb_x = need(values, "lsb_x")
    codes = [window_code(values, index) for index in WINDOWS]
    if len(set(codes)) != len(codes):
        raise ValueError(f"the windows must be at different codes, got {codes}")

    figures = {}
    all_decided = True
    for index, code in zip(WINDOWS, codes):
        expect = need(values, f"expect_{index}")
        if expect not in (0.0, 1.0):
            raise ValueError(f"expect_{index} is {expect:g}, not 0 or 1")
        output = need(values, f"output_{index}")
        on_low = need(values, f"on_low_{index}")
        op_low = need(values, f"op_low_{index}")
        decided = window_decided(expect == 1.0, sign * output, need(values, f"decision_{index}"),
                                 on_low, op_low, vdd, vddd)
        drift = need(values, f"x_end_{index}") - need(values, f"x_start_{index}")

        figures[f"{'up' if expect == 1.0 else 'down'}_{code}"] = int(decided)
        figures[f"window_{code}_mv"] = 1e3 * output
        figures[f"x_drift_{code}_mv"] = 1e3 * drift
        figures[f"drift_bias_{code}_lsb"] = drift_bias_lsb(drift, lsb_x, sign)
        figures[f"fired_{code}"] = int(latch_fired(on_low, op_low, vdd))
        all_decided = all_decided and decided

    figures["decided"] = int(all_decided)
    figures["threshold_code"] = threshold_code(codes[0], values["output_1"], codes[1], values["output_2"])
    return figures


KINDS = {"interferer": interferer, "quadrature": interferer_quadrature, "window": window}


def main(argv):
    if len(argv) != 3 or argv[1] not in KINDS:
        print(f"usage: figures.py {{{'|'.join(KINDS)}}} FILE", file=sys.stderr)
        return 2
    path = argv[2]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        figures = KINDS[argv[1]](read_values(path))
    except (OSError, ValueError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

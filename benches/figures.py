#!/usr/bin/env python3
"""Figures that need more than an ngspice measure, computed from the window outputs a deck writes."""

import math
import os
import sys


def read_values(path):
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            parts = [part for part in line.split() if part != "="]
            if len(parts) != 2:
                raise ValueError(f"{path}:{number}: expected 'name value' or 'name = value', got {line.strip()!r}")
            name, text = parts
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not a finite number")
            values[name] = value
    return values


def tone_amplitude(first, second, step_deg):
    """Amplitude of a tone seen by two windows whose phases differ by step_deg.

    With first = A cos(p) and second = A cos(p + step), A^2 sin^2(step) =
    first^2 + second^2 - 2 first second cos(step).
    """
    step = math.radians(step_deg)
    if abs(math.sin(step)) < 0.1:
        raise ValueError("the phase step must be well away from 0 and 180 degrees")
    square = first * first + second * second - 2.0 * first * second * math.cos(step)
    return math.sqrt(max(square, 0.0)) / abs(math.sin(step))


def rejection_db(carrier, carrier_scale, tone):
    """Rejection of a tone against a carrier scaled up to the tone's amplitude, in dB."""
    if tone == 0.0:
        raise ValueError("the tone gave no output, so the rejection is undefined")
    return 20.0 * math.log10(abs(carrier) * carrier_scale / abs(tone))


def threshold_code(code_low, output_low, code_high, output_high):
    """Code at which the window output crosses zero, interpolated between two windows."""
    if code_low == code_high:
        raise ValueError("the two windows must be at different codes")
    if output_low == output_high:
        raise ValueError("equal window outputs give no crossing")
    return code_low + (code_high - code_low) * output_low / (output_low - output_high)


def largest(values, prefix):
    """The largest of the values whose names start with prefix."""
    chosen = [value for name, value in values.items() if name.startswith(prefix)]
    if not chosen:
        raise ValueError(f"no value named {prefix}*")
    return max(chosen)


def interferer(values):
    tone = tone_amplitude(values["tone_first"], values["tone_second"], values["phase_step_deg"])
    return {
        "tone_mv": 1e3 * tone,
        "carrier_mv": 1e3 * values["carrier"],
        "rejection_db": rejection_db(values["carrier"], values["carrier_scale"], tone),
        "integrator_peak_v": largest(values, "peak_"),
    }


def interferer_quadrature(values):
    tone = math.hypot(values["tone_first"], values["tone_second"])
    return {
        "tone_mv": 1e3 * tone,
        "carrier_mv": 1e3 * values["carrier"],
        "rejection_db": rejection_db(values["carrier"], values["carrier_scale"], tone),
    }


def window(values):
    return {
        "threshold_code": threshold_code(values["code_first"], values["output_first"],
                                         values["code_second"], values["output_second"]),
    }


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
    except (OSError, ValueError, KeyError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Figures of the model's runs: the tester's two-point trim, INL, code noise and the agreement."""

import math

# null codes of the two test settings, from the capacitor ratios 15/20 and 5/20
TRIM_FULL = 819.2 * 15 / 20
TRIM_LOW = 819.2 * 5 / 20


def ideal_code(ratio):
    return 819.2 * ratio


def mean(values):
    values = list(values)
    if not values:
        raise ValueError("no conversions to average")
    return sum(values) / len(values)


def trim(low_codes, full_codes):
    """Gain and offset that map the mean code of each test setting onto its null."""
    low, full = mean(low_codes), mean(full_codes)
    if full <= low:
        raise ValueError(f"the full test setting read {full:g}, not above the low one's {low:g}")
    gain = (TRIM_FULL - TRIM_LOW) / (full - low)
    return gain, TRIM_LOW - gain * low


def trimmed(code, coefficients):
    gain, offset = coefficients
    return gain * code + offset


def worst_error(ratios, codes, coefficients):
    """The largest trimmed error against 819.2 Cs/Cf, in LSB, with the ratio where it lies."""
    ratios, codes = list(ratios), list(codes)
    if not ratios or len(ratios) != len(codes):
        raise ValueError(f"{len(ratios)} ratios against {len(codes)} codes")
    errors = [(abs(trimmed(code, coefficients) - ideal_code(ratio)), ratio) for ratio, code in zip(ratios, codes)]
    return max(errors)


def pooled_rms(groups):
    """rms noise of repeated conversions, pooled over groups that each share one input."""
    squares, freedom = 0.0, 0
    for group in groups:
        group = list(group)
        if len(group) < 2:
            raise ValueError("each group needs at least two conversions")
        centre = mean(group)
        squares += sum((value - centre) ** 2 for value in group)
        freedom += len(group) - 1
    if freedom == 0:
        raise ValueError("no conversions to take the noise from")
    return math.sqrt(squares / freedom)


def agreement(codes, transistor, model):
    """Larger difference of the model's window outputs from the transistors', in LSB of the window output.

    The LSB is the transistor windows' own change per code, so the two windows must lie at different
    codes with the output falling as the code rises.
    """
    (code_low, code_high), (out_low, out_high), (model_low, model_high) = codes, transistor, model
    if code_high <= code_low:
        raise ValueError(f"codes {code_low} and {code_high} must rise")
    lsb = (out_low - out_high) / (code_high - code_low)
    if not lsb > 0.0:
        raise ValueError(f"the window outputs {out_low:g} and {out_high:g} do not fall with the code")
    differences = [(model_low - out_low) / lsb, (model_high - out_high) / lsb]
    return max(abs(difference) for difference in differences), lsb, differences

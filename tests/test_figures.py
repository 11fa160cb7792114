import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# about 10 LSB of window DC against a tone of 0.5 mV
TONE = 0.5e-3
DC_LEVELS = [1e-3, -1e-3]
PHASES = [0.0, 37.0, 90.0, 200.0, 300.0]


def tone_windows(amplitude, dc, phase, step, count=3):
    return [dc + amplitude * math.cos(math.radians(phase + k * step)) for k in range(count)]


def two_window_amplitude(first, second, step_deg):
    # the estimate used before the DC was separated: A^2 sin^2(step) = w1^2 + w2^2 - 2 w1 w2 cos(step)
    step = math.radians(step_deg)
    square = first * first + second * second - 2.0 * first * second * math.cos(step)
    return math.sqrt(square) / abs(math.sin(step))


# Tone and DC

@pytest.mark.parametrize("dc", DC_LEVELS)
@pytest.mark.parametrize("phase", PHASES)
def test_separate_tone_known_answer(dc, phase):
    tone, found_dc = figures.separate_tone(tone_windows(TONE, dc, phase, 144.0), 144.0)
    assert tone == pytest.approx(TONE, rel=1e-9)
    assert found_dc == pytest.approx(dc, rel=1e-9)


@pytest.mark.parametrize("phase", PHASES)
def test_separate_tone_without_dc(phase):
    tone, dc = figures.separate_tone(tone_windows(TONE, 0.0, phase, 144.0), 144.0)
    assert tone == pytest.approx(TONE, rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("dc", DC_LEVELS)
@pytest.mark.parametrize("phase", PHASES)
def test_two_window_estimate_is_wrong_with_dc(dc, phase):
    outputs = tone_windows(TONE, dc, phase, 144.0)
    assert abs(two_window_amplitude(outputs[0], outputs[1], 144.0) / TONE - 1.0) > 1.0
    # and with the DC taken out first it is right again
    assert two_window_amplitude(outputs[0] - dc, outputs[1] - dc, 144.0) == pytest.approx(TONE, rel=1e-9)


def test_separate_tone_needs_the_right_step():
    outputs = tone_windows(TONE, 1e-3, 10.0, 144.0)
    tone, dc = figures.separate_tone(outputs, 72.0)
    assert tone != pytest.approx(TONE, rel=0.05)
    for step in (0.0, 180.0, 360.0):
        with pytest.raises(ValueError):
            figures.separate_tone(outputs, step)


@pytest.mark.parametrize("dc", DC_LEVELS)
@pytest.mark.parametrize("phase", PHASES)
def test_quadrature_known_answer(dc, phase):
    outputs = tone_windows(TONE, dc, phase, 90.0)
    tone, found_dc = figures.quadrature_tone(*outputs)
    assert tone == pytest.approx(TONE, rel=1e-9)
    assert found_dc == pytest.approx(dc, rel=1e-9)

    # the general solution at a 90 degree step agrees
    assert figures.separate_tone(outputs, 90.0) == pytest.approx((tone, found_dc), rel=1e-9)

    # the plain quadrature sum of the first two windows does not
    assert abs(math.hypot(outputs[0], outputs[1]) / TONE - 1.0) > 0.5


def test_rejection_known_answer_and_scale():
    # a carrier of 0.1 scaled by 4 against a tone of 0.02 is 20 times, 26.02 dB
    assert figures.rejection_db(0.1, 4.0, 0.02) == pytest.approx(26.0206, abs=1e-3)
    assert figures.rejection_db(-0.1, 4.0, 0.02) == pytest.approx(26.0206, abs=1e-3)
    assert figures.rejection_db(0.1, 2.0, 0.02) == pytest.approx(26.0206 - 6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        figures.rejection_db(0.1, 4.0, 0.0)
    with pytest.raises(ValueError):
        figures.rejection_db(0.0, 4.0, 0.02)


def interferer_values(carrier, dc, phase, step=144.0):
    values = {"carrier": carrier + dc, "carrier_scale": 4.0, "phase_step_deg": step,
              "peak_o1p": 0.12, "peak_o2n": 0.31}
    for k, output in enumerate(tone_windows(TONE, dc, phase, step), 1):
        values[f"tone_{k}"] = output
    return values


@pytest.mark.parametrize("carrier", [2.5e-3, -2.5e-3])
@pytest.mark.parametrize("dc", DC_LEVELS)
@pytest.mark.parametrize("phase", PHASES)
def test_interferer_known_answer(carrier, dc, phase):
    # carrier 2.5 mV scaled by 4 against a 0.5 mV tone is 20 times, 26.02 dB
    printed = figures.interferer(interferer_values(carrier, dc, phase))
    assert printed["tone_mv"] == pytest.approx(0.5, rel=1e-9)
    assert printed["carrier_mv"] == pytest.approx(1e3 * carrier, rel=1e-9)
    assert printed["dc_mv"] == pytest.approx(1e3 * dc, rel=1e-9)
    assert printed["rejection_db"] == pytest.approx(20.0 * math.log10(20.0), abs=1e-9)
    assert printed["integrator_peak_v"] == 0.31


@pytest.mark.parametrize("dc", DC_LEVELS)
def test_interferer_without_separation_misreads(dc):
    values = interferer_values(2.5e-3, dc, 37.0)
    old_tone = two_window_amplitude(values["tone_1"], values["tone_2"], 144.0)
    old_db = figures.rejection_db(values["carrier"], 4.0, old_tone)
    assert abs(old_db - figures.interferer(values)["rejection_db"]) > 3.0


def test_interferer_rejects_a_negative_peak():
    values = interferer_values(2.5e-3, 1e-3, 37.0)
    values["peak_o7n"] = -0.4
    with pytest.raises(ValueError):
        figures.interferer(values)


def test_largest_in_both_orders():
    assert figures.largest({"peak_a": 0.1, "peak_b": 0.3, "other": 9.0}, "peak_") == 0.3
    assert figures.largest({"peak_b": 0.3, "peak_a": 0.1, "other": 9.0}, "peak_") == 0.3
    with pytest.raises(ValueError):
        figures.largest({"other": 1.0}, "peak_")


# Window decisions

VDD = 3.3
VDDD = 1.2


def test_threshold_code_in_both_orders():
    # output falls 2 mV per code and crosses at 716.2
    def output(code):
        return -2e-3 * (code - 716.2)
    assert figures.threshold_code(714, output(714), 719, output(719)) == pytest.approx(716.2)
    assert figures.threshold_code(719, output(719), 714, output(714)) == pytest.approx(716.2)
    # a swapped sign of one output moves the crossing out of the interval
    assert not 714 < figures.threshold_code(714, -output(714), 719, output(719)) < 719
    with pytest.raises(ValueError):
        figures.threshold_code(714, 1e-3, 714, -1e-3)
    with pytest.raises(ValueError):
        figures.threshold_code(714, 1e-3, 719, 1e-3)


@pytest.mark.parametrize("on_low, op_low, fired", [
    (0.05, 3.29, True),
    (3.29, 0.05, True),
    (1.60, 3.29, True),      # just under VDD/2, far above VDDD/2
    (3.29, 3.29, False),     # never fired
    (1.70, 1.80, False),     # sagged, still above VDD/2
    (0.05, 0.05, False),     # both low
    (0.50, 1.00, False),
])
def test_latch_fired(on_low, op_low, fired):
    assert figures.latch_fired(on_low, op_low, VDD) is fired


UP = dict(expect_up=True, output=0.36e-3, decision=1.19, on_low=0.05, op_low=3.29, vdd=VDD, vddd=VDDD)
DOWN = dict(expect_up=False, output=-0.16e-3, decision=0.002, on_low=3.28, op_low=0.04, vdd=VDD, vddd=VDDD)


@pytest.mark.parametrize("window, change", [
    (UP, {}),
    (DOWN, {}),
    (UP, {"decision": 0.65}),                  # just over VDDD/2, below VDD/2
    (DOWN, {"decision": 0.55}),
])
def test_window_decided(window, change):
    assert figures.window_decided(**{**window, **change}) is True


@pytest.mark.parametrize("window, change", [
    (DOWN, {"on_low": 3.29, "op_low": 3.29}),  # latch never fired, DEC_OUT still at reset
    (DOWN, {"on_low": 0.04, "op_low": 0.04}),
    (UP, {"on_low": 3.29, "op_low": 3.29}),
    (UP, {"on_low": 0.05, "op_low": 0.05}),
    (DOWN, {"output": 0.16e-3}),               # sign disagrees with the decision
    (UP, {"output": -0.36e-3}),
    (UP, {"output": 0.0}),
    (DOWN, {"output": 0.0}),
    (UP, {"decision": 0.002}),                 # decided the other way
    (DOWN, {"decision": 1.19}),
    (UP, {"decision": 0.55}),
    (DOWN, {"decision": 0.65}),
])
def test_window_not_decided(window, change):
    assert figures.window_decided(**{**window, **change}) is False


# Drift at X

LSB_X = 81e-6


def weighted_sum(samples):
    """What the six paths integrate from X's value at the end of every slot of 16 periods."""
    return sum(weight * samples(8 * period + slot + 1)
               for period in range(16) for slot, weight in figures.WEIGHTS.items())


def test_drift_bias_against_the_sampled_sums():
    # A 4.2 mV ramp over the 120 slots between the averages against one LSB of imbalance, whose
    # residual at X steps through the same levels as the weights.
    ramp = weighted_sum(lambda slot: 4.2e-3 / 120 * slot)
    levels = {slot: weight for slot, weight in figures.WEIGHTS.items()}
    imbalance = weighted_sum(lambda slot: LSB_X * levels.get((slot - 1) % 8, 0.0))
    assert figures.drift_bias_lsb(4.2e-3, LSB_X) == pytest.approx(ramp / imbalance, rel=1e-9)
    assert figures.drift_bias_lsb(4.2e-3, LSB_X) == pytest.approx(-1.0476, abs=1e-4)


def test_drift_bias_sign_and_scale():
    # a rising X pulls a window toward down, a falling one toward up
    assert figures.drift_bias_lsb(4e-3, LSB_X) < 0.0 < figures.drift_bias_lsb(-4e-3, LSB_X)
    assert figures.drift_bias_lsb(2e-3, LSB_X) == pytest.approx(0.5 * figures.drift_bias_lsb(4e-3, LSB_X))
    assert figures.drift_bias_lsb(4e-3, 2 * LSB_X) == pytest.approx(0.5 * figures.drift_bias_lsb(4e-3, LSB_X))
    assert figures.drift_bias_lsb(0.0, LSB_X) == 0.0


@pytest.mark.parametrize("lsb_x", [0.0, -81e-6, float("nan")])
def test_drift_bias_needs_a_positive_lsb(lsb_x):
    with pytest.raises(ValueError):
        figures.drift_bias_lsb(4e-3, lsb_x)


def window_values(first, second, polarity=0):
    values = {"vdd": VDD, "vddd": VDDD, "lsb_x": LSB_X, "polarity": float(polarity)}
    for index, (code, window) in enumerate([first, second], 1):
        values[f"code_{index}"] = code
        values[f"expect_{index}"] = 1.0 if window["expect_up"] else 0.0
        values[f"output_{index}"] = window["output"]
        values[f"decision_{index}"] = window["decision"]
        values[f"on_low_{index}"] = window["on_low"]
        values[f"op_low_{index}"] = window["op_low"]
        values[f"x_start_{index}"] = 1.0
        values[f"x_end_{index}"] = 1.0 - 1e-3 * index
    return values


@pytest.mark.parametrize("first, second", [((714, UP), (719, DOWN)), ((719, DOWN), (714, UP))])
def test_window_figures_in_both_orders(first, second):
    printed = figures.window(window_values(first, second))
    assert printed["up_714"] == 1
    assert printed["down_719"] == 1
    assert printed["fired_714"] == 1
    assert printed["fired_719"] == 1
    assert printed["decided"] == 1
    assert printed["window_714_mv"] == pytest.approx(0.36)
    assert printed["window_719_mv"] == pytest.approx(-0.16)
    assert printed["threshold_code"] == pytest.approx(714 + 5 * 0.36 / 0.52)
    assert printed[f"x_drift_{first[0]}_mv"] == pytest.approx(-1.0)
    assert printed[f"x_drift_{second[0]}_mv"] == pytest.approx(-2.0)
    assert printed[f"drift_bias_{first[0]}_lsb"] == pytest.approx(figures.drift_bias_lsb(-1e-3, LSB_X))
    assert printed[f"drift_bias_{second[0]}_lsb"] == pytest.approx(figures.drift_bias_lsb(-2e-3, LSB_X))
    assert printed[f"drift_bias_{second[0]}_lsb"] > 0.0
    assert "up_719" not in printed and "down_714" not in printed
    assert all(FIGURE_NAME.fullmatch(name) for name in printed)


# At polarity 1 the same decisions come with outputs of the opposite sign.
UP_NEGATED = {**UP, "output": -0.36e-3}
DOWN_NEGATED = {**DOWN, "output": 0.16e-3}


@pytest.mark.parametrize("first, second", [((714, UP_NEGATED), (719, DOWN_NEGATED)),
                                           ((719, DOWN_NEGATED), (714, UP_NEGATED))])
def test_window_figures_at_polarity_1_in_both_orders(first, second):
    printed = figures.window(window_values(first, second, polarity=1))
    assert printed["up_714"] == 1
    assert printed["down_719"] == 1
    assert printed["decided"] == 1
    assert printed["window_714_mv"] == pytest.approx(-0.36)
    assert printed["window_719_mv"] == pytest.approx(0.16)
    assert printed["threshold_code"] == pytest.approx(714 + 5 * 0.36 / 0.52)
    # the drift's output keeps its sign, so toward up it counts the other way
    assert printed[f"drift_bias_{second[0]}_lsb"] == pytest.approx(-figures.drift_bias_lsb(-2e-3, LSB_X))
    assert printed[f"drift_bias_{second[0]}_lsb"] < 0.0


@pytest.mark.parametrize("first, second", [((714, UP_NEGATED), (719, DOWN_NEGATED)),
                                           ((719, DOWN_NEGATED), (714, UP_NEGATED))])
def test_window_at_polarity_1_needs_the_polarity(first, second):
    # outputs of polarity 1 read at polarity 0 disagree with both decisions
    printed = figures.window(window_values(first, second, polarity=0))
    assert printed["up_714"] == 0
    assert printed["down_719"] == 0
    assert printed["decided"] == 0


@pytest.mark.parametrize("first, second", [((714, UP), (719, DOWN)), ((719, DOWN), (714, UP))])
def test_window_at_polarity_0_read_at_polarity_1_fails(first, second):
    printed = figures.window(window_values(first, second, polarity=1))
    assert printed["up_714"] == 0
    assert printed["down_719"] == 0
    assert printed["decided"] == 0


UNFIRED = {**DOWN, "on_low": 3.29, "op_low": 3.29}
WRONG_SIGN = {**UP, "output": -0.36e-3}


@pytest.mark.parametrize("first, second, failed, passed", [
    ((714, UP), (719, UNFIRED), "down_719", "up_714"),
    ((719, UNFIRED), (714, UP), "down_719", "up_714"),
    ((714, WRONG_SIGN), (719, DOWN), "up_714", "down_719"),
    ((719, DOWN), (714, WRONG_SIGN), "up_714", "down_719"),
])
def test_one_failed_window_fails_decided(first, second, failed, passed):
    printed = figures.window(window_values(first, second))
    assert printed[failed] == 0
    assert printed[passed] == 1
    assert printed["decided"] == 0


def test_unfired_latch_is_reported():
    printed = figures.window(window_values((714, UP), (719, UNFIRED)))
    assert printed["fired_719"] == 0
    assert printed["fired_714"] == 1


@pytest.mark.parametrize("name, value", [
    ("expect_1", 0.5), ("expect_2", 2.0), ("code_1", 714.5), ("code_2", -1.0), ("code_2", 714.0),
    ("vdd", 0.0), ("vddd", -1.2), ("lsb_x", 0.0), ("lsb_x", -81e-6),
    ("polarity", 0.5), ("polarity", 2.0), ("polarity", -1.0),
])
def test_window_rejects_bad_values(name, value):
    values = window_values((714, UP), (719, DOWN))
    values[name] = value
    with pytest.raises(ValueError):
        figures.window(values)


@pytest.mark.parametrize("name", sorted(window_values((714, UP), (719, DOWN))))
def test_window_needs_every_value(name):
    values = window_values((714, UP), (719, DOWN))
    del values[name]
    with pytest.raises(ValueError, match=name):
        figures.window(values)


# Reading the file

def test_read_values_both_forms(tmp_path):
    path = tmp_path / "windows.txt"
    path.write_text("code_1 714\n\noutput_1 = -1.6e-04\n")
    assert figures.read_values(path) == {"code_1": 714.0, "output_1": -1.6e-4}


@pytest.mark.parametrize("text", [
    "", "\n\n", "code_1\n", "code_1 714 719\n", "code_1 = \n", "code_1 71x\n", "code_1 nan\n",
    "code_1 inf\n", "code-1 714\n", "1code 714\n", "code_1 714\ncode_1 719\n",
])
def test_read_values_rejects_garbled(tmp_path, text):
    path = tmp_path / "windows.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        figures.read_values(path)


# The command

def run(kind, path, **environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), kind, str(path)],
                          capture_output=True, text=True, env={**os.environ, **environment})


def printed_figures(result):
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert FIGURE_NAME.fullmatch(name)
        assert name not in printed
        printed[name] = float(value)
    return printed


def test_command_window():
    printed = printed_figures(run("window", CASES / "window_windows.txt"))
    assert printed == pytest.approx({
        "up_714": 1, "window_714_mv": 0.364, "x_drift_714_mv": -1.1, "fired_714": 1,
        "down_719": 1, "window_719_mv": -0.16, "x_drift_719_mv": -2.8, "fired_719": 1,
        "decided": 1, "threshold_code": 714 + 5 * 0.364 / 0.524,
        "drift_bias_714_lsb": 0.2743, "drift_bias_719_lsb": 0.6983,
    }, abs=1e-3)


def test_command_window_at_polarity_1(tmp_path):
    # the case file's outputs negated, with the polarity line that says so
    text = (CASES / "window_windows.txt").read_text()
    text = text.replace("polarity 0", "polarity 1")
    text = text.replace("output_1 = 3.64", "output_1 = -3.64").replace("output_2 = -1.6", "output_2 = 1.6")
    path = tmp_path / "windows.txt"
    path.write_text(text)
    printed = printed_figures(run("window", path))
    assert printed["up_714"] == 1
    assert printed["down_719"] == 1
    assert printed["decided"] == 1
    assert printed["window_714_mv"] == pytest.approx(-0.364)
    assert printed["drift_bias_714_lsb"] == pytest.approx(-0.2743, abs=1e-3)


@pytest.mark.parametrize("line", ["", "polarity one\n", "polarity 0.5\n", "polarity 1\npolarity 1\n"])
def test_command_window_polarity_missing_or_garbled(tmp_path, line):
    text = (CASES / "window_windows.txt").read_text().replace("polarity 0\n", line)
    path = tmp_path / "windows.txt"
    path.write_text(text)
    result = run("window", path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("figures.py: ")


def test_command_window_latch_never_fired():
    printed = printed_figures(run("window", CASES / "window_unfired.txt"))
    assert printed["down_719"] == 0
    assert printed["fired_719"] == 0
    assert printed["up_714"] == 1
    assert printed["decided"] == 0


def test_command_interferer():
    printed = printed_figures(run("interferer", CASES / "interferer_windows.txt"))
    assert printed == pytest.approx({
        "tone_mv": 0.5, "carrier_mv": 2.5, "dc_mv": 1.0, "rejection_db": 26.0206,
        "integrator_peak_v": 0.31,
    }, abs=1e-4)


def test_command_quadrature():
    printed = printed_figures(run("quadrature", CASES / "quadrature_windows.txt"))
    assert printed == pytest.approx({
        "tone_mv": 0.05, "carrier_mv": -2.5, "dc_mv": -1.0, "rejection_db": 46.0206,
    }, abs=1e-4)


def test_command_reads_from_signoff_dir(tmp_path):
    (tmp_path / "windows.txt").write_text((CASES / "quadrature_windows.txt").read_text())
    result = run("quadrature", "windows.txt", SIGNOFF_DIR=str(tmp_path))
    assert printed_figures(result)["rejection_db"] == pytest.approx(46.0206, abs=1e-4)


@pytest.mark.parametrize("kind", ["window", "interferer", "quadrature"])
@pytest.mark.parametrize("case", ["missing", "garbled", "no_such_file", "empty"])
def test_command_fails_on_bad_input(tmp_path, kind, case):
    path = CASES / f"{kind}_{case}.txt"
    if case == "empty":
        path = tmp_path / "windows.txt"
        path.write_text("")
    result = run(kind, path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("figures.py: ")


def test_command_fails_on_the_wrong_kind():
    # a window file read as an interferer has none of its names
    result = run("interferer", CASES / "window_windows.txt")
    assert result.returncode == 1
    assert "tone_1" in result.stderr
    result = run("spectrum", CASES / "window_windows.txt")
    assert result.returncode == 2
    assert "usage" in result.stderr

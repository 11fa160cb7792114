import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("phase", [0.0, 37.0, 90.0, 200.0, 300.0])
def test_tone_amplitude_known_answer(phase):
    amplitude = 3.7e-3
    first = amplitude * math.cos(math.radians(phase))
    second = amplitude * math.cos(math.radians(phase + 144.0))
    assert figures.tone_amplitude(first, second, 144.0) == pytest.approx(amplitude, rel=1e-9)


def test_tone_amplitude_needs_the_right_step():
    amplitude = 1.0
    first = math.cos(math.radians(10.0))
    second = math.cos(math.radians(10.0 + 144.0))
    # the same pair read with a wrong step must not give the amplitude back
    assert figures.tone_amplitude(first, second, 72.0) != pytest.approx(amplitude, rel=0.05)
    with pytest.raises(ValueError):
        figures.tone_amplitude(first, second, 180.0)


def test_rejection_known_answer_and_scale():
    # a carrier of 0.1 scaled by 4 against a tone of 0.02 is 20 times, 26.02 dB
    assert figures.rejection_db(0.1, 4.0, 0.02) == pytest.approx(26.0206, abs=1e-3)
    assert figures.rejection_db(-0.1, 4.0, 0.02) == pytest.approx(26.0206, abs=1e-3)
    assert figures.rejection_db(0.1, 2.0, 0.02) == pytest.approx(26.0206 - 6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        figures.rejection_db(0.1, 4.0, 0.0)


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


def run(kind, path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), kind, str(path)],
                          capture_output=True, text=True)


def test_command_prints_figures():
    result = run("interferer", CASES / "interferer_windows.txt")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["rejection_db"]) == pytest.approx(26.0206, abs=1e-3)


@pytest.mark.parametrize("name", ["interferer_missing.txt", "interferer_garbled.txt", "no_such_file.txt"])
def test_command_fails_on_bad_input(name):
    result = run("interferer", CASES / name)
    assert result.returncode != 0
    assert "rejection_db" not in result.stdout


def test_largest_in_both_orders():
    assert figures.largest({"peak_a": 0.1, "peak_b": 0.3, "other": 9.0}, "peak_") == 0.3
    assert figures.largest({"peak_b": 0.3, "peak_a": 0.1, "other": 9.0}, "peak_") == 0.3
    with pytest.raises(ValueError):
        figures.largest({"other": 1.0}, "peak_")


def test_quadrature_known_answer():
    values = {"carrier": 0.1, "carrier_scale": 4.0, "tone_first": 0.012, "tone_second": -0.016}
    # hypot gives 0.02, so the rejection is 26.02 dB
    assert figures.interferer_quadrature(values)["rejection_db"] == pytest.approx(26.0206, abs=1e-3)

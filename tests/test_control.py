"""Runs the control testbench in Icarus and holds it to zero failures and zero unknown outputs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import SOURCES, figure, run_bench  # noqa: E402


def test_walk_and_frame(tmp_path):
    log = run_bench(tmp_path)
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert figure(log, "checks") > 100000, "the bench ran too few checks"
    assert figure(log, "failures") == 0, "\n".join(failed)
    assert figure(log, "reset_unknowns") == 0


def broken_log(tmp_path, *changes):
    """The bench's log on a copy of the control with each (good, bad) text replaced."""
    text = SOURCES[1].read_text()
    for good, bad in changes:
        assert good in text
        text = text.replace(good, bad)
    broken = tmp_path / "control_broken.sv"
    broken.write_text(text)
    return run_bench(tmp_path, [SOURCES[0], broken])


def test_bench_catches_a_wrong_step(tmp_path):
    # A walk that starts with steps of 32 instead of 64 must be caught.
    log = broken_log(tmp_path, ("step = 7'd64;", "step = 7'd32;"))
    assert figure(log, "failures") > 0


def test_bench_catches_a_late_bottom_plate(tmp_path):
    # Bottom plates that stay in reset one slot into the transfer must be caught.
    log = broken_log(tmp_path, ("PATH_BOT_N  <= ~(age0 | age7);",
                                "PATH_BOT_N  <= ~(age0 | age1 | age7);"))
    assert figure(log, "failures") > 0


def test_figure_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        figure("checks = 5\n", "failures")
    with pytest.raises(ValueError):
        figure("failures = 1x\n", "failures")
    assert figure("failures = 3\n", "failures") == 3


def test_bench_catches_a_transfer_outside_the_window(tmp_path):
    # Paths sample in every period; a sample from P0 or P17 that reaches the integrator must be caught.
    log = broken_log(tmp_path, ("PATH_XFER   <= ~(age0 | age1 | age6 | age7) & path_counts;",
                                "PATH_XFER   <= ~(age0 | age1 | age6 | age7);"))
    assert figure(log, "failures") > 0


def test_bench_catches_a_test_setting_taken_mid_frame(tmp_path):
    # A low setting that follows TEST_LOW at once, instead of at the frame start, must be caught.
    log = broken_log(tmp_path, ("assign LOW_SETTING = RUN ? low : TEST_LOW;",
                                "assign LOW_SETTING = TEST_LOW;"))
    assert figure(log, "failures") > 0


def test_bench_catches_an_unknown_test_setting_in_reset(tmp_path):
    # A setting register without reset, shown while in reset, must count as unknown.
    log = broken_log(tmp_path,
                     ("    if (!RST_N)\n      low <= 1'b0;\n    else if (frame_start)\n",
                      "    if (frame_start)\n"),
                     ("assign LOW_SETTING = RUN ? low : TEST_LOW;", "assign LOW_SETTING = low;"))
    assert figure(log, "reset_unknowns") > 0


def test_bench_catches_a_second_walk_at_polarity_0(tmp_path):
    # A chopped conversion whose second walk keeps polarity 0 settles twice on N + offset.
    log = broken_log(tmp_path, ("            frame_polarity <= 1'b1;\n", ""),
                     ("frame_polarity <= second_walk;", "frame_polarity <= 1'b0;"))
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert figure(log, "failures") > 0
    assert any("chopped" in line and "RESULT" in line for line in failed)


def test_bench_catches_a_decision_not_inverted(tmp_path):
    # Mirrored taps with the decision's sense left as at polarity 0 walk away from the balance.
    log = broken_log(tmp_path, ("assign decision = DEC ^ polarity;", "assign decision = DEC;"))
    assert figure(log, "failures") > 0

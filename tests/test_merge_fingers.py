"""Finger joining of the extracted path (layout/merge_fingers.py)."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text if line.startswith("X")}


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_join_with_swapped_ends():
    text, fingers, count = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    assert (fingers, count) == (4, 2)
    joined = devices(text)
    assert set(joined) == {"X0", "X3", "X4"}
    pmos = params(joined["X0"])
    assert joined["X0"][1:5] == ["D", "G", "S", "B"]
    assert float(pmos["w"]) == pytest.approx(24e-6)
    assert pmos["ng"] == "3"
    # X1 has its ends the other way round, so its as belongs to the D side
    assert float(pmos["ad"]) == pytest.approx(1e-12 + 7e-12 + 1e-12)
    assert float(pmos["as"]) == pytest.approx(3e-12 + 5e-12 + 3e-12)
    assert float(pmos["pd"]) == pytest.approx(2e-6 + 8e-6 + 2e-6)
    assert float(pmos["ps"]) == pytest.approx(4e-6 + 6e-6 + 4e-6)


def test_other_lines_are_kept():
    text, _, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    assert "C0 D S 1.5f\n" in text
    assert "X4 D S cap_cmim l=11.5u w=11.5u\n" in text
    assert params(devices(text)["X3"])["ng"] == "1"


def test_garbled_parameter_fails():
    line = "X0 D G S B sg13_hv_pmos ad=1p w=8q l=2u\n"
    with pytest.raises(ValueError):
        merge_fingers.merge([line])


def test_missing_and_empty_input_fail(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt cell A\n.ends cell\n")
    result = subprocess.run([sys.executable, script, str(empty), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0

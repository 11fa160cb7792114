import os
import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_good_log_gives_every_figure():
    figures = blocks.parse(case("blocks_good.txt"))
    assert sorted(figures) == sorted(blocks.NAMES)
    assert figures["path_gain"] == pytest.approx(0.0978722, rel=1e-9)
    assert figures["dac_w9_v"] == pytest.approx(0.624892, rel=1e-9)
    assert figures["q_x_c"] == pytest.approx(-2.2198e-15, rel=1e-9)
    assert figures["ref_rx_ohm"] == pytest.approx(26274.0, rel=1e-9)


def test_good_log_ignores_the_simulator_own_measures():
    # the meas line "q_x = ... from= ... to= ..." shares no name with a figure
    figures = blocks.parse(case("blocks_good.txt"))
    assert "q_x" not in figures
    assert figures["vg_start_v"] == pytest.approx(-0.0769494, rel=1e-9)


def test_missing_figure_is_named():
    with pytest.raises(ValueError, match=r"missing: path_gain7"):
        blocks.parse(case("blocks_missing.txt"))


def test_garbled_and_empty_values_are_named():
    with pytest.raises(ValueError, match=r"garbled: ref_rx_ohm, share_gain"):
        blocks.parse(case("blocks_garbled.txt"))


def test_duplicate_figure_is_named():
    with pytest.raises(ValueError, match=r"more than once: q_x_c"):
        blocks.parse(case("blocks_duplicate.txt"))


def test_infinite_value_is_garbled():
    text = case("blocks_good.txt").replace("share_gain = 0.933288", "share_gain = inf")
    with pytest.raises(ValueError, match=r"garbled: share_gain"):
        blocks.parse(text)


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def netlist(folder, cells=blocks.CELLS, name="cells.spice"):
    path = folder / name
    path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


def test_deck_carries_header_netlist_phases_body_and_fixtures(tmp_path):
    deck = blocks.write_deck(tmp_path / "header.spice", netlist(tmp_path), tmp_path)
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[3] == f".include {ROOT / 'circuits' / 'phases.sp'}"
    assert lines[4] == f".include {ROOT / 'benches' / 'offset_parts.inc'}"
    assert lines[-1] == ".end"
    assert "$ROOT" not in deck.read_text()


def test_deck_takes_the_ota_schematic_only_where_the_netlist_lacks_it(tmp_path):
    cells = [cell for cell in blocks.CELLS if cell != "ota"]
    deck = blocks.write_deck(tmp_path / "header.spice", netlist(tmp_path, cells), tmp_path)
    assert f".include {ROOT / 'circuits' / 'ota.sp'}" in deck.read_text().splitlines()
    cells = [cell for cell in blocks.CELLS if cell != "path"]
    with pytest.raises(ValueError, match="path"):
        blocks.write_deck(tmp_path / "header.spice", netlist(tmp_path, cells), tmp_path)


def test_run_fails_on_exit_status(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path, f"cat {CASES / 'blocks_good.txt'}\nexit 1\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(RuntimeError, match="exited with 1"):
        blocks.run_blocks(tmp_path / "h.spice", netlist(tmp_path), tmp_path / "run")


def test_run_fails_on_a_failed_measure(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path, f"cat {CASES / 'blocks_good.txt'}\n"
                           "echo ' meas tran level1 find v(txs) at=9e-07 failed!'\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(RuntimeError, match="failed!"):
        blocks.run_blocks(tmp_path / "h.spice", netlist(tmp_path), tmp_path / "run")


def test_run_returns_the_parsed_figures(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path, f"cat {CASES / 'blocks_good.txt'}\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    figures = blocks.run_blocks(tmp_path / "h.spice", netlist(tmp_path), tmp_path / "run")
    assert figures["share_gain"] == pytest.approx(0.933288, rel=1e-9)
    assert (tmp_path / "run" / "blocks.sp").exists()

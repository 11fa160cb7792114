"""Report parsing and run-time platform copies of the logic flow (flow/flow.py)."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


# detailed router
def test_report_lists_each_violation():
    assert flow.listed_violations((CASES / "route_drc.rpt").read_text()) == 3
    assert flow.listed_violations("") == 0


def test_route_count_matches_log(tmp_path):
    assert flow.route_violations(CASES / "route_drc.rpt", CASES / "route_three.log") == 3
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert flow.route_violations(empty, CASES / "route_clean.log") == 0


def test_route_report_and_log_disagree(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    with pytest.raises(flow.FlowError, match="ends at 3"):
        flow.route_violations(empty, CASES / "route_three.log")
    with pytest.raises(flow.FlowError, match="ends at 0"):
        flow.route_violations(CASES / "route_drc.rpt", CASES / "route_clean.log")


def test_route_garbled_or_missing(tmp_path):
    report = (CASES / "route_drc.rpt").read_text()
    cut = tmp_path / "cut.rpt"
    cut.write_text(report.rsplit("\tbbox", 1)[0])
    with pytest.raises(flow.FlowError, match="no box"):
        flow.route_violations(cut, CASES / "route_three.log")
    stray = tmp_path / "stray.rpt"
    stray.write_text("DRC report\n" + report)
    with pytest.raises(flow.FlowError, match="does not start"):
        flow.route_violations(stray, CASES / "route_three.log")
    silent = tmp_path / "silent.log"
    silent.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(CASES / "route_drc.rpt", silent)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "none.rpt", CASES / "route_three.log")


# corner timing
def test_timing_figures_and_worst_corner():
    slow = flow.timing_figures((CASES / "timing_slow.log").read_text())
    fast = flow.timing_figures((CASES / "timing_fast.log").read_text())
    assert slow == {"setup_slack": 40.2772, "hold_slack": 0.4571}
    assert fast == {"setup_slack": 41.4872, "hold_slack": -0.0698}
    assert flow.worst({"slow": slow, "fast": fast}) == {"setup_slack": 40.2772, "hold_slack": -0.0698}


def test_timing_garbled_or_missing():
    text = (CASES / "timing_slow.log").read_text()
    with pytest.raises(flow.FlowError, match="hold_slack"):
        flow.timing_figures(text.replace("hold_slack = 0.4571", "hold_slack = INF"))
    with pytest.raises(flow.FlowError, match="setup_slack"):
        flow.timing_figures(text + "setup_slack = 39.0000\n")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.timing_figures("Warning: There are 12 unconstrained endpoints.\n" + text)
    with pytest.raises(flow.FlowError, match="setup_slack"):
        flow.timing_figures("")
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst({})


# cell count
def test_cells_without_fillers():
    assert flow.cell_count(CASES / "final_report.log") == 1244


def test_cells_garbled_or_missing(tmp_path):
    text = (CASES / "final_report.log").read_text()
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("676    6669.73", "676    n/a"))
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.cell_count(garbled)
    untotalled = tmp_path / "untotalled.log"
    untotalled.write_text(text.replace("  Total ", "  Sum "))
    with pytest.raises(flow.FlowError, match="no total"):
        flow.cell_count(untotalled)
    bare = tmp_path / "bare.log"
    bare.write_text("Report metrics stage 6, finish...\n")
    with pytest.raises(flow.FlowError, match="no cell type report"):
        flow.cell_count(bare)


# run-time platform copies
def platform_dir():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME must name the ORFS flow folder"
    return Path(home) / "platforms" / flow.PLATFORM


def test_platform_copies(tmp_path):
    flow.write_platform_copies(platform_dir(), tmp_path)
    tracks = (tmp_path / "make_tracks.tcl").read_text().splitlines()
    for layer in range(1, 6):
        assert (f"make_tracks Metal{layer} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
                in tracks)
    assert any(line.startswith("make_tracks TopMetal1") for line in tracks)
    routing = (tmp_path / "fastroute.tcl").read_text()
    assert "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3\n" in routing


def test_platform_without_adjustment(tmp_path):
    source = tmp_path / "platform"
    source.mkdir()
    (source / "make_tracks.tcl").write_text((platform_dir() / "make_tracks.tcl").read_text())
    (source / "fastroute.tcl").write_text("set_routing_layers -signal Metal2-Metal5\n")
    with pytest.raises(flow.FlowError, match="layer adjustment"):
        flow.write_platform_copies(source, tmp_path / "copy")
    (source / "make_tracks.tcl").write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n")
    with pytest.raises(flow.FlowError, match="Metal1 to Metal5"):
        flow.write_platform_copies(source, tmp_path / "copy")


# a flow that can't run
def test_no_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--no-flow"])
    assert flow.main() == 1
    assert "holds no ORFS Makefile" in capsys.readouterr().err


def test_missing_result_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="run the flow first"):
        flow.check_fresh(tmp_path)


def test_stale_result_fails(tmp_path):
    routed = tmp_path / "6_final.v"
    routed.write_text("module control;\nendmodule\n")
    os.utime(routed, (0, 0))
    with pytest.raises(flow.FlowError, match="older than control.sv"):
        flow.check_fresh(tmp_path)

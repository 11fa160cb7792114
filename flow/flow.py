#!/usr/bin/env python3
"""Runs the control through the stock ORFS flow on sg13g2_stdcell and times the routed result."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "control"
THREADS = 2

# slow and fast Liberty, as the flow's CORNERS repair them
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Metal1 to Metal5 on the cells' own grid, and more routing margin for the global router
TRACK_PITCH = (0.48, 0.42)
LAYER_ADJUSTMENT = 0.3


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no ORFS Makefile")
    return Path(home)


def folders(work=WORK):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


# run-time platform copies
def write_platform_copies(platform_dir, target):
    target.mkdir(parents=True, exist_ok=True)

    tracks = (platform_dir / "make_tracks.tcl").read_text().splitlines()
    x_pitch, y_pitch = TRACK_PITCH
    lines = []
    for line in tracks:
        layer = re.match(r"make_tracks (Metal[1-5]) ", line)
        if layer:
            line = (f"make_tracks {layer[1]} -x_offset 0.0 -x_pitch {x_pitch} "
                    f"-y_offset 0.0 -y_pitch {y_pitch}")
        lines.append(line)
    if sum(line.startswith("make_tracks Metal") for line in lines) != 5:
        raise FlowError("the platform's make_tracks.tcl no longer lists Metal1 to Metal5")
    (target / "make_tracks.tcl").write_text("\n".join(lines) + "\n")

    routing = (platform_dir / "fastroute.tcl").read_text()
    routing, count = re.subn(r"(set_global_routing_layer_adjustment \S+) [0-9.]+",
                             rf"\g<1> {LAYER_ADJUSTMENT}", routing)
    if count != 1:
        raise FlowError("the platform's fastroute.tcl has no single layer adjustment")
    (target / "fastroute.tcl").write_text(routing)


def run_flow(home, work=WORK):
    if work.exists():
        shutil.rmtree(work)
    platform = work / "platform"
    write_platform_copies(home / "platforms" / PLATFORM, platform)

    command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_DIR={FLOW_DIR}", f"PROJECT_ROOT={ROOT}",
               f"RUN_PLATFORM={platform}", f"NUM_CORES={THREADS}", "finish"]
    log = work / "make.log"
    with open(log, "w") as output:
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped (exit {run.returncode}); end of {log}:\n{tail}")


def check_fresh(results):
    """The routed netlist must be newer than the RTL and the flow's own files."""
    routed = results / "6_final.v"
    if not routed.is_file():
        raise FlowError(f"{routed} is missing: run the flow first")
    sources = [ROOT / "rtl" / "control.sv", FLOW_DIR / "config.mk", FLOW_DIR / "constraint.sdc",
               Path(__file__).resolve()]
    stale = [source.name for source in sources if source.stat().st_mtime > routed.stat().st_mtime]
    if stale:
        raise FlowError(f"the routed result is older than {', '.join(stale)}: run the flow again")


# routed timing at each corner
def time_corner(home, corner, results, work=WORK):
    liberty = home / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    environment = dict(os.environ,
                       CORNER_LIBERTY=str(liberty),
                       ROUTED_NETLIST=str(results / "6_final.v"),
                       ROUTED_SPEF=str(results / "6_final.spef"),
                       CONSTRAINTS=str(FLOW_DIR / "constraint.sdc"))
    for name in ("CORNER_LIBERTY", "ROUTED_NETLIST", "ROUTED_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    log = work / f"timing_{corner}.log"
    with open(log, "w") as output:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "corner.tcl")],
                             stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=work)
    text = log.read_text()
    if run.returncode != 0:
        raise FlowError(f"OpenSTA stopped at the {corner} corner (exit {run.returncode}), see {log}")
    return timing_figures(text)


# report parsing
def timing_figures(text):
    """Setup and hold slack (ns) from the corner script's log."""
    # check_setup prints a warning for each unconstrained or unclocked kind, so any warning fails.
    problem = re.search(r"^(Warning|Error).*$", text, re.MULTILINE)
    if problem:
        raise FlowError(f"OpenSTA: {problem[0]}")
    figures = {}
    for name in ("setup_slack", "hold_slack"):
        found = re.findall(rf"^{name} = (-?\d+\.\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single '{name} = X' line in the timing log")
        figures[name] = float(found[0])
    return figures


def worst(corners):
    """The worst setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return {name: min(figures[name] for figures in corners.values())
            for name in ("setup_slack", "hold_slack")}


def listed_violations(text):
    """Violations in a detailed router's DRC report, each a type line, its sources and a box."""
    blocks = re.split(r"^\s*violation type:", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowError("the DRC report does not start with a violation")
    for block in blocks[1:]:
        if not re.search(r"^\s*bbox = \(.*\) on Layer \S+", block, re.MULTILINE):
            raise FlowError("a violation in the DRC report has no box and layer")
    return len(blocks) - 1


def route_violations(report, log):
    """Violations left by the detailed router: its DRC report, checked against its log's last count."""
    if not report.is_file() or not log.is_file():
        raise FlowError(f"the detailed router's report or log is missing ({report}, {log})")
    listed = listed_violations(report.read_text())
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log ends at {counts[-1]} violations but its report lists {listed}")
    return listed


def cell_count(log):
    """Cells of the routed design without fillers, from the final report's cell types."""
    tables = re.findall(r"^Cell type report:.*?\n((?:  \S.*\n)+)", log.read_text(), re.MULTILINE)
    if not tables:
        raise FlowError(f"no cell type report in {log}")
    counts = {}
    for line in tables[-1].splitlines():
        row = re.match(r"\s+(\S.*?)\s+(\d+)\s+[0-9.]+$", line)
        if not row:
            raise FlowError(f"unreadable cell type row '{line.strip()}' in {log}")
        counts[row[1]] = int(row[2])
    if "Total" not in counts:
        raise FlowError(f"the cell type report in {log} has no total")
    return counts["Total"] - counts.get("Fill cell", 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-flow", action="store_true",
                        help="time and read the results of the last run without rerunning the flow")
    arguments = parser.parse_args()

    start = time.monotonic()
    try:
        home = flow_home()
        paths = folders()
        if arguments.no_flow:
            check_fresh(paths["results"])
        else:
            run_flow(home)
        violations = route_violations(paths["reports"] / "5_route_drc.rpt",
                                      paths["logs"] / "5_2_route.log")
        cells = cell_count(paths["logs"] / "6_report.log")
        corners = {corner: time_corner(home, corner, paths["results"]) for corner in CORNERS}
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    slack = worst(corners)
    for corner, figures in corners.items():
        print(f"{corner}: setup {figures['setup_slack']:.3f} ns, hold {figures['hold_slack']:.3f} ns")
    print(f"cells = {cells}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"setup_slack_ns = {slack['setup_slack']:.3f}")
    print(f"hold_slack_ns = {slack['hold_slack']:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

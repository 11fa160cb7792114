#!/usr/bin/env python3
"""Runs the control testbench in Icarus and prints its counts as figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "control_walk_tb.sv", ROOT / "rtl" / "control.sv"]


def run_bench(workdir, sources=SOURCES):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not (iverilog and vvp):
        raise RuntimeError("iverilog and vvp must be installed")
    compiled = Path(workdir) / "walk.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(compiled), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(compiled)], capture_output=True, text=True, timeout=600)
    return run.stdout


def figure(log, name):
    found = re.findall(rf"^{name} = (-?\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"no single '{name} = N' line in the bench output")
    return int(found[0])


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    try:
        log = run_bench(workdir)
        counts = {name: figure(log, name) for name in ("checks", "failures", "reset_unknowns")}
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    print(f"walk_checks = {counts['checks']}")
    print(f"walk_failures = {counts['failures']}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

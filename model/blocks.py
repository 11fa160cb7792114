#!/usr/bin/env python3
"""Block runs that give the real-number model its parameters."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "model" / "blocks.sp"
PHASES = ROOT / "circuits" / "phases.sp"
FIXTURES = ROOT / "benches" / "offset_parts.inc"
DECK = "blocks.sp"
LOG = "blocks.log"

NAMES = (
    ["dac_zero_v"] + [f"dac_w{bit}_v" for bit in range(10)] + ["dac_full_v", "dac_716_v"]
    + ["dacbuf_offset_204_v", "dacbuf_offset_819_v", "tx2_frac1", "tx2_frac2", "tx2_frac3",
       "tx2_t0_v", "tx2_t4_v", "dac_span_v", "tx_refp_v", "tx_refn_v", "tx2_vdb_v", "cu_x_f"]
    + [f"ref_l{tap}_v" for tap in range(5)]
    + ["ref_vmid_s_v", "ref_vmid_r_v", "ref_vmid_x_v", "ref_vocm_v",
       "ref_rs_ohm", "ref_rr_ohm", "ref_rx_ohm", "ref_cs_f", "ref_cr_f", "ref_cx_f"]
    + [f"tx1_level_{slot}_v" for slot in range(8)]
    + [f"tx2_level_{slot}_v" for slot in range(8)]
    + ["rx_ohm", "cf_f", "cts_f", "ctl_f", "cu_f", "csh_f", "cint_unit_f"]
    + ["path_offset_v", "path_gain", "path_gain7", "q_x_c", "q_s_c", "vg_start_v", "vg_p2_v"]
    + ["share_gain", "preamp_gain", "preamp_offset_v", "latch_offset_v"]
    + ["ota_noise_v2", "preamp_noise_v", "latch_noise_v", "temp_k"]
)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")

# ngspice reports a failed analysis or measure on these lines and carries on
FAILURES = re.compile(r"^\s*(Error|doAnalyses|.* failed!|.*simulation\(s\) aborted)")


# A whole-circuit bench's netlist holds only the cells its deck reaches, and the extracted path has its
# OTA flattened inside, so the OTA's noise part takes the schematic, as the model bench's netlist has it.
SCHEMATIC_FALLBACK = ("ota",)
CELLS = ("dac", "dacbuf", "tx2ladder", "refladder", "txmux", "txbuf", "bridge", "path", "share", "preamp",
         "latch", "lsup") + SCHEMATIC_FALLBACK


def defined_cells(netlist):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))


def write_deck(header, netlist, workdir):
    """Write the deck into workdir and return its path."""
    deck = Path(workdir) / DECK
    defined = {name.lower() for name in defined_cells(netlist)}
    missing = [cell for cell in CELLS if cell not in defined]
    if [cell for cell in missing if cell not in SCHEMATIC_FALLBACK]:
        raise ValueError(f"{netlist} lacks the cells {', '.join(missing)}")
    text = [
        "* block runs for the real-number model\n",
        f".include {Path(header).resolve()}\n",
        f".include {Path(netlist).resolve()}\n",
        *[f".include {ROOT / 'circuits' / (cell + '.sp')}\n" for cell in missing],
        f".include {PHASES}\n",
        f".include {FIXTURES}\n",
        BODY.read_text(),
        ".end\n",
    ]
    deck.write_text("".join(text))
    return deck


def parse(text):
    """Every figure of NAMES exactly once and finite, from the name = value lines of a log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in NAMES:
            found.setdefault(match.group(1), []).append(match.group(2).strip())

    missing = [name for name in NAMES if name not in found]
    repeated = [name for name in NAMES if len(found.get(name, [])) > 1]
    garbled = []
    values = {}
    for name in NAMES:
        if name in found and name not in repeated:
            try:
                value = float(found[name][0])
            except ValueError:
                garbled.append(name)
                continue
            if not math.isfinite(value):
                garbled.append(name)
                continue
            values[name] = value

    problems = []
    if missing:
        problems.append("missing: " + ", ".join(missing))
    if repeated:
        problems.append("printed more than once: " + ", ".join(repeated))
    if garbled:
        problems.append("garbled: " + ", ".join(garbled))
    if problems:
        raise ValueError("block runs: " + "; ".join(problems))
    return values


def run_blocks(header, netlist, workdir):
    """Run the block deck in workdir on this header and netlist and return its figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = write_deck(header, netlist, workdir)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (workdir / LOG).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {workdir / LOG}")
    failures = [line.strip() for line in log.splitlines() if FAILURES.match(line)]
    if failures:
        raise RuntimeError("ngspice reported: " + " | ".join(failures[:5]))
    return parse(log)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"blocks: {missing.args[0]} is not set")
    try:
        figures = run_blocks(header, netlist, workdir)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"blocks: {error}")
    for name in NAMES:
        print(f"{name} = {figures[name]:.10g}")


if __name__ == "__main__":
    main()

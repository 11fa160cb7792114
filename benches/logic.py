#!/usr/bin/env python3
"""The logic benches: the control's own Icarus bench, and the control driving the ideal model."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench as model_bench  # noqa: E402
import parameters as model_parameters  # noqa: E402

SOURCES = [ROOT / "tests" / "control_walk_tb.sv", ROOT / "rtl" / "control.sv"]
MODEL_SOURCES = [ROOT / "tests" / "logic_model_tb.sv", ROOT / "model" / "mirnull_model.sv", ROOT / "rtl" / "control.sv"]


def run_bench(workdir, sources=SOURCES):
    command = model_bench.icarus(workdir, sources, "walk.vvp")
    run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    return run.stdout


def figure(log, name):
    found = re.findall(rf"^{name} = (-?\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"no single '{name} = N' line in the bench output")
    return int(found[0])


# cases of the model bench
# Offsets are given in codes and put on the preamplifier's input in volts through the parameters' LSB.

START_CODE = 492
TOP_CODE = 1023
RATIOS = [0.2 + 0.1 * k for k in range(9)]
CPS = (0.0, 10e-12)
TESTER_CP = 10e-12


def case(ratio=0.5, cp=TESTER_CP, test=0, low=0, chop=0, polarity=0, start=START_CODE, offset=0.0,
         reset_frame=0, name=None):
    return {"kind": "convert", "ratio": ratio, "cp": cp, "test": test, "low": low, "chop": chop,
            "polarity": polarity, "start": start, "offset": offset, "reset_frame": reset_frame,
            "name": name or f"ratio {ratio:.2f}"}


def hold_case(codes, ratio=0.8743, cp=TESTER_CP, test=0, low=0, polarity=0, name=None):
    return {"kind": "hold", "ratio": ratio, "cp": cp, "test": test, "low": low, "polarity": polarity,
            "codes": list(codes), "name": name or "hold"}


def cases():
    found = []
    for cp in CPS:
        for chop in (0, 1):
            for ratio in RATIOS:
                found.append(case(ratio, cp, chop=chop, name=f"{'chopped' if chop else 'plain'} ratio "
                                  f"{ratio:.1f} at {cp * 1e12:.0f} pF"))
        for ratio in (0.3, 0.9):
            found.append(case(ratio, cp, polarity=1, name=f"polarity 1 ratio {ratio:.1f} at {cp * 1e12:.0f} pF"))

    # offsets in both polarities and chopped
    for cp in CPS:
        for offset in (10.0, -10.0, 25.0, -25.0):
            label = f"offset {offset:+.0f} at {cp * 1e12:.0f} pF"
            found.append(case(0.55, cp, offset=offset, name=f"plain {label}"))
            found.append(case(0.55, cp, offset=offset, polarity=1, name=f"polarity 1 {label}"))
            found.append(case(0.55, cp, offset=offset, chop=1, name=f"chopped {label}"))
    found.append(case(0.75, polarity=1, chop=1, offset=15.0, name="chopped with POLARITY 1"))

    # both test settings
    for low in (0, 1):
        setting = "low" if low else "full"
        for chop in (0, 1):
            for cp in CPS:
                found.append(case(0.0, cp, test=1, low=low, chop=chop,
                                  name=f"test {setting} {'chopped' if chop else 'plain'} at {cp * 1e12:.0f} pF"))
    found.append(case(0.0, test=1, low=1, polarity=1, name="test low polarity 1"))

    # a written START_CODE
    found.append(case(0.8, start=400, name="written start 400"))
    found.append(case(0.6, start=600, chop=1, offset=-12.0, name="written start 600 chopped"))

    # the ends of the DAC, which the walk must reach and hold without wrapping
    found.append(case(1.3, start=1000, name="top end plain"))
    found.append(case(1.3, start=1000, chop=1, name="top end chopped"))
    found.append(case(0.02, start=24, offset=-40.0, name="bottom end plain"))
    found.append(case(0.02, start=24, offset=40.0, polarity=1, name="bottom end polarity 1"))
    found.append(case(0.02, start=24, offset=-40.0, chop=1, name="bottom end chopped"))

    # reset in the middle of a conversion, then a clean one from the reset's start code
    found.append(case(0.45, reset_frame=10, name="reset in a plain walk"))
    found.append(case(0.65, chop=1, reset_frame=30, offset=8.0, name="reset in a second walk"))
    found.append(case(0.8, start=400, reset_frame=5, name="reset after a written start"))

    # hold mode, with jumps into windows on both sides of the balance (716.2)
    codes = [696, 736, 714, 719, 650, 714, 780, 719, 716, 717, 300, 1000, 0, 1023]
    found.append(hold_case(codes, name="hold polarity 0"))
    found.append(hold_case(codes, polarity=1, name="hold polarity 1"))
    found.append(hold_case([203, 207, 150, 260, 205, 204], test=1, low=1, cp=0.0, name="hold test low"))
    found.append(hold_case([609, 620, 500, 700, 614, 615], test=1, cp=0.0, polarity=1, name="hold test full"))
    return found


def balance(item):
    """The ideal model's null code: 819.2 Cs/Cf, or Ctest against Cf in a test setting."""
    if item["test"]:
        return 819.2 * (0.25 if item["low"] else 0.75)
    return 819.2 * item["ratio"]


def setting(item):
    return (item["ratio"], item["cp"], item["test"], item["low"])


def offset_volts(parameters, item):
    """The case's offset at the preamplifier's input, from its codes and the parameters' LSB."""
    lsb = model_parameters.scale(parameters, item["ratio"], item["cp"], bool(item["test"]), bool(item["low"]))[1]
    return item["offset"] * lsb


# The parameters' LSB is an estimate, and the ideal model's window falls 9% less per code than it at
# Cp = 0 (2% at 10 pF), so the offset in codes that a walk settles on comes from the model's own
# slope. A slope job holds two frames 8 codes below the balance and two 8 codes above it, and reads
# the second of each pair, away from the jump between them.
SLOPE_SPAN = 8


def slope_case(item):
    centre = round(balance(item))
    codes = [centre - SLOPE_SPAN] * 2 + [centre + SLOPE_SPAN] * 2
    return dict(hold_case(codes, item["ratio"], item["cp"], item["test"], item["low"],
                          name=f"slope at {balance(item):.1f}, {item['cp'] * 1e12:.0f} pF"), slope_for=setting(item))


def with_slopes(items):
    """The cases with one slope job for every setting that carries an offset."""
    settings = []
    for item in items:
        if item["kind"] == "convert" and item["offset"] and setting(item) not in settings:
            settings.append(setting(item))
    first = {}
    for item in items:
        if item["kind"] == "convert" and item["offset"]:
            first.setdefault(setting(item), item)
    return list(items) + [slope_case(first[key]) for key in settings]


def slope(record, parameters, item):
    """The window's fall per code, V, from a slope job's record; it must be near the parameters' LSB."""
    outputs = record["outputs"]
    if len(outputs) != 4:
        raise ValueError(f"a slope job gave {len(outputs)} windows, not 4")
    value = (outputs[1] - outputs[3]) / (2 * SLOPE_SPAN)
    estimate = model_parameters.scale(parameters, item["ratio"], item["cp"], bool(item["test"]), bool(item["low"]))[1]
    if not 0.7 * estimate < value < 1.3 * estimate:
        raise ValueError(f"the model's window falls {value:.3e} V a code, against the parameters' {estimate:.3e}")
    return value


def job_line(number, item, parameters):
    if item["kind"] == "hold":
        return (f"hold {number} {item['ratio']:.9f} {item['cp']:.6e} {item['test']} {item['low']} "
                f"{item['polarity']} {len(item['codes'])} {' '.join(str(code) for code in item['codes'])}")
    volts = item["volts"]
    return (f"convert {number} {item['ratio']:.9f} {item['cp']:.6e} {item['test']} {item['low']} "
            f"{item['chop']} {item['polarity']} {item['start']} {volts:.9e} {item['reset_frame']}")


# results of the model bench

KEYS = {"convert": ("done", "result", "frames", "reset_code", "reset_done", "reset_result", "reset_run", "codes"),
        "hold": ("frames", "codes", "decisions", "outputs")}
LISTS = ("codes", "decisions", "outputs")


def parse_line(line):
    parts = line.split()
    if len(parts) < 2 or parts[0] not in KEYS or len(parts) != 2 + 2 * len(KEYS[parts[0]]):
        raise ValueError(f"result line is garbled: {line!r}")
    kind = parts[0]
    names = parts[2::2]
    if tuple(names) != KEYS[kind]:
        raise ValueError(f"result line is garbled: {line!r}")
    record = {"kind": kind}
    try:
        record["id"] = int(parts[1])
        for name, text in zip(names, parts[3::2]):
            if name in LISTS:
                values = [float(value) for value in text.split(",")]
                if not all(math.isfinite(value) for value in values):
                    raise ValueError
                record[name] = values if name == "outputs" else [int(value) for value in values]
            else:
                record[name] = int(text)
    except ValueError:
        raise ValueError(f"result line is garbled: {line!r}") from None
    return record


def parse_model_results(text, items):
    """The records in case order, and the bench's count of unknown output bits."""
    records = {}
    summary = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("end "):
            match = re.fullmatch(r"end jobs (\d+) unknowns (\d+) looks (\d+)", line.strip())
            if not match or summary is not None:
                raise ValueError(f"summary line is garbled: {line!r}")
            summary = {"jobs": int(match.group(1)), "unknowns": int(match.group(2)), "looks": int(match.group(3))}
            continue
        record = parse_line(line)
        if record["id"] in records:
            raise ValueError(f"job {record['id']} has two results")
        records[record["id"]] = record
    if summary is None:
        raise ValueError("the model bench wrote no summary line")
    missing = [number for number in range(len(items)) if number not in records]
    if missing or summary["jobs"] != len(items) or len(records) != len(items):
        raise ValueError(f"the model bench gave {len(records)} results for {len(items)} jobs (missing {missing[:5]})")
    for number, item in enumerate(items):
        if records[number]["kind"] != item["kind"]:
            raise ValueError(f"job {number} is a {item['kind']} job, but its result is {records[number]['kind']}")
    if summary["looks"] < 1000 * len(items):
        raise ValueError(f"the bench looked at the outputs only {summary['looks']} times")
    return [records[number] for number in range(len(items))], summary["unknowns"]


# tolerances
# A walk that has settled dithers between the two codes next to its balance, so the mean of its
# eight codes lies within half a code of it, and RESULT/8 holds that mean exactly. A chopped RESULT
# halves the two walks' sums with rounding, which adds 1/16 of a code. A window after a jump of 64
# codes still reads about 0.9 codes of the code before it (hold frames 650 to 714), so a step must
# point toward the balance only where the code lies more than DECISION_MARGIN from it.
SETTLED = 0.5
PLAIN_RESOLUTION = 1.0 / 8
CHOPPED_RESOLUTION = 1.0 / 16
DECISION_MARGIN = 1.5


# the step after each frame's decision: 64, 16, 4 and 1 for four frames each, then 1 to the walk's end;
# a second walk runs the same table from its fifth frame
FIRST_WALK = [64] * 4 + [16] * 4 + [4] * 4 + [1] * 11
SECOND_WALK = FIRST_WALK[4:]


def clip(code, low=0, high=TOP_CODE):
    return min(max(code, low), high)


def targets(item, offset):
    """Where each walk settles: the balance moved by the offset in codes, against it at polarity 1,
    clipped to the DAC."""
    centre = balance(item)
    if item["chop"]:
        return clip(centre + offset), clip(centre - offset)
    return (clip(centre - offset if item["polarity"] else centre + offset),)


def tolerance(item):
    return SETTLED + (CHOPPED_RESOLUTION if item["chop"] else PLAIN_RESOLUTION)


def check_walk(codes, first, target, schedule, margin, label):
    """Every step of one walk: its size from the schedule, toward the target, clipped at the DAC's ends."""
    failed = []
    if codes[0] != first:
        failed.append(f"{label}: first code {codes[0]}, expected {first}")
    for frame, step in enumerate(schedule):
        now, after = codes[frame], codes[frame + 1]
        up, down = clip(now + step), clip(now - step)
        if now < target - margin:
            allowed = (up,)
        elif now > target + margin:
            allowed = (down,)
        else:
            allowed = (up, down)
        if after not in allowed:
            want = " or ".join(str(code) for code in allowed)
            failed.append(f"{label}: frame {frame + 1} code {after} after {now}, expected {want} (target {target:.2f})")
    return failed


def check_convert(item, record, offset=0.0):
    label = item["name"]
    frames = 44 if item["chop"] else 24
    failed = []
    if record["done"] != 1 or record["frames"] != frames:
        return [f"{label}: DONE {record['done']} after {record['frames']} frames, expected 1 after {frames}"]
    codes = record["codes"]
    if len(codes) != frames:
        return [f"{label}: {len(codes)} codes for {frames} frames"]
    if any(not 0 <= code <= TOP_CODE for code in codes):
        failed.append(f"{label}: a code outside 0 to 1023")

    first = item["start"]
    if item["reset_frame"]:
        first = START_CODE
        seen = (record["reset_code"], record["reset_done"], record["reset_result"], record["reset_run"])
        if seen != (START_CODE, 0, 0, 0):
            failed.append(f"{label}: in reset CODE, DONE, RESULT, RUN were {seen}, expected ({START_CODE}, 0, 0, 0)")

    walks = targets(item, offset)
    margin = DECISION_MARGIN
    failed += check_walk(codes[:24], first, walks[0], FIRST_WALK, margin, label)
    first_sum = sum(codes[16:24])
    if item["chop"]:
        failed += check_walk(codes[24:], (first_sum + 4) // 8, walks[1], SECOND_WALK, margin, f"{label}, second walk")
        expected_result = (first_sum + sum(codes[36:44]) + 1) // 2
    else:
        expected_result = first_sum
    if record["result"] != expected_result:
        failed.append(f"{label}: RESULT {record['result']}, expected {expected_result} from its own codes")

    expected = sum(walks) / len(walks)
    mean = record["result"] / 8
    if abs(mean - expected) > tolerance(item):
        failed.append(f"{label}: RESULT/8 {mean:.4f}, expected {expected:.4f} within {tolerance(item):.4f}")
    return failed


def check_hold(item, record):
    label = item["name"]
    count = len(item["codes"])
    if record["frames"] != count or any(len(record[name]) != count for name in LISTS):
        return [f"{label}: {len(record['codes'])} frames for {count} codes"]
    failed = []
    centre = balance(item)
    for frame, (wanted, code, decision, output) in enumerate(zip(item["codes"], record["codes"], record["decisions"],
                                                                  record["outputs"])):
        if code != wanted:
            failed.append(f"{label}: frame {frame} CODE {code}, expected CODE_IN {wanted}")
        below = int((output > 0.0) != bool(item["polarity"]))
        if decision != below:
            failed.append(f"{label}: frame {frame} DEC_OUT {decision}, expected {below} from the window's {output:.3e} V")
        if abs(wanted - centre) > DECISION_MARGIN and decision != int(wanted < centre):
            failed.append(f"{label}: frame {frame} DEC_OUT {decision} at {wanted}, expected {int(wanted < centre)} "
                          f"against the balance {centre:.2f}")
    return failed


def check_model(items, records, parameters):
    """Each case's failed checks, as lines that say what was expected."""
    failed = []
    slopes = {}
    for item, record in zip(items, records):
        if "slope_for" in item:
            try:
                slopes[item["slope_for"]] = slope(record, parameters, item)
            except ValueError as error:
                failed.append(f"{item['name']}: {error}")
    for item, record in zip(items, records):
        if item["kind"] == "hold":
            failed += check_hold(item, record)
        elif not item["offset"]:
            failed += check_convert(item, record)
        elif setting(item) in slopes:
            failed += check_convert(item, record, item["volts"] / slopes[setting(item)])
        else:
            failed.append(f"{item['name']}: no slope to take its offset in codes from")
    return failed


def run_model_bench(workdir, sources=MODEL_SOURCES, items=None):
    """(checks, failed lines, unknown output bits) of the control driving the ideal model."""
    items = with_slopes(cases() if items is None else items)
    workdir = Path(workdir)
    command = model_bench.icarus(workdir, sources, "logic_model.vvp")
    parameters = model_parameters.ideal()
    for item in items:
        if item["kind"] == "convert":
            item["volts"] = offset_volts(parameters, item)
    lines = [job_line(number, item, parameters) for number, item in enumerate(items)]
    text = model_bench.run_jobs(command, parameters, lines, workdir, log="logic_model.log", timeout=600)
    records, unknowns = parse_model_results(text, items)
    return len(items), check_model(items, records, parameters), unknowns


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    try:
        log = run_bench(workdir)
        walk = {name: figure(log, name) for name in ("checks", "failures", "reset_unknowns")}
        jobs, failed, unknowns = run_model_bench(workdir / "model")
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"FAIL {line}")
    print(f"walk_checks = {walk['checks']}")
    print(f"walk_failures = {walk['failures']}")
    print(f"walk_reset_unknowns = {walk['reset_unknowns']}")
    print(f"model_jobs = {jobs}")
    print(f"model_failures = {len(failed)}")
    print(f"model_unknowns = {unknowns}")
    print(f"failures = {walk['failures'] + len(failed)}")
    print(f"reset_unknowns = {walk['reset_unknowns'] + unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

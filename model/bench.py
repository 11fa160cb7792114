#!/usr/bin/env python3
"""The model's benches: whole conversions at a corner (model), and the window bench's agreement (window)."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import parameters as model_parameters  # noqa: E402

SOURCES = [ROOT / "model" / "mirnull_model.sv", ROOT / "model" / "model_tb.sv", ROOT / "rtl" / "control.sv"]
# the same sources built by Verilator (make model), for the model bench's million slots
VERILATED = ROOT / "build" / "model" / "model_tb"

# conversions of the model bench
INL_RATIOS = [0.2 + 0.8 * k / 63 for k in range(64)]
INL_CP = (0.0, 10e-12)
TESTER_CP = 10e-12
TRIM_CONVERSIONS = 16
NOISE_RATIOS = (0.5, 1.0)
NOISE_CONVERSIONS = 64
START_CODE = 492


def icarus(workdir, sources=SOURCES, name="model.vvp"):
    """The sources compiled by Icarus into workdir, as the command that runs them."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        raise RuntimeError("iverilog and vvp must be installed")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    compiled = Path(workdir) / name
    run = subprocess.run([iverilog, "-g2012", "-o", str(compiled), *map(str, sources)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"iverilog failed: {run.stderr.strip()[-400:]}")
    return [vvp, "-n", str(compiled)]


def verilated(binary=VERILATED, sources=SOURCES):
    """The model as Verilator built it, which must be newer than every source."""
    if not binary.exists():
        raise RuntimeError(f"{binary} is missing; make model builds it")
    stale = [source.name for source in sources if source.stat().st_mtime > binary.stat().st_mtime]
    if stale:
        raise RuntimeError(f"{binary} is older than {', '.join(stale)}; make model builds it again")
    return [str(binary)]


def convert_job(number, ratio, cp, test=0, low=0, chop=1, polarity=0, start=START_CODE, noise=0, seed=1,
                offset=0.0):
    return (f"convert {number} {ratio:.9f} {cp:.6e} {test} {low} {chop} {polarity} {start} {noise} {seed} "
            f"{offset:.9e}")


def window_job(number, ratio, cp, code1, code2, test=0, low=0, polarity=0):
    return f"window {number} {ratio:.9f} {cp:.6e} {test} {low} {polarity} {code1} {code2}"


def tone_job(number, ratio, cp, code, amplitude, hz, phase, windows=1):
    """Windows at code with a line tone of amplitude (V peak) through Cp, phase in rad at the first edge;
    the result is the last window's output."""
    return f"tone {number} {ratio:.9f} {cp:.6e} {code} {amplitude:.9e} {hz:.9e} {phase:.9f} {windows}"


RESULT_KEYS = {"convert": {"result", "walk1", "frames"}, "window": {"output_1", "output_2", "drift_1", "drift_2"},
               "tone": {"output"}}


def parse_results(text, jobs):
    """One result per job, in job order, as dicts of numbers."""
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) < 4 or len(parts) % 2 != 0:
            raise ValueError(f"results line {number} is garbled: {line!r}")
        kind, job = parts[0], parts[1]
        try:
            values = {parts[k]: float(parts[k + 1]) for k in range(2, len(parts), 2)}
            job = int(job)
        except ValueError:
            raise ValueError(f"results line {number} is garbled: {line!r}") from None
        if kind not in RESULT_KEYS or set(values) != RESULT_KEYS[kind]:
            raise ValueError(f"results line {number} is garbled: {line!r}")
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"results line {number} is not finite: {line!r}")
        if job in results:
            raise ValueError(f"job {job} has two results")
        results[job] = dict(values, kind=kind)
    wanted = [int(job.split()[1]) for job in jobs]
    missing = [job for job in wanted if job not in results]
    if missing:
        raise ValueError(f"no result for jobs {missing[:5]}{'...' if len(missing) > 5 else ''}")
    return [results[job] for job in wanted]


def run_jobs(command, parameters, jobs, workdir, log="model.log", timeout=900):
    """Runs a testbench over job lines with a parameter file, and returns its results' text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    parameter_file = workdir / "parameters.txt"
    job_file = workdir / "jobs.txt"
    result_file = workdir / "results.txt"
    model_parameters.write(parameters, parameter_file)
    job_file.write_text("\n".join(jobs) + "\n")
    result_file.unlink(missing_ok=True)
    run = subprocess.run([*command, f"+parameters={parameter_file}", f"+jobs={job_file}",
                          f"+results={result_file}"],
                         capture_output=True, text=True, timeout=timeout)
    text = run.stdout + run.stderr
    (workdir / log).write_text(text)
    if run.returncode != 0 or "FATAL" in text or "ERROR" in text or not result_file.exists():
        raise RuntimeError(f"the testbench run failed: {text.strip()[-400:]}")
    return result_file.read_text()


def run_model(command, parameters, jobs, workdir):
    return parse_results(run_jobs(command, parameters, jobs, workdir), jobs)


def deck_header(deck, header):
    """The corner's header lines of a deck that signoff ran, ahead of its cells, written to header.

    A deck bench's post is given SIGNOFF_HEADER, but the file is not written for a deck, whose run.sp
    carries the same lines (models, options, temperature and parameters) ahead of '.include cells.spice'.
    """
    lines = Path(deck).read_text().splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1 or not any(line.lower().startswith(".lib ") for line in lines[:ends[0]]):
        raise ValueError(f"{deck} has no header ahead of one '.include cells.spice'")
    Path(header).write_text("\n".join(lines[1:ends[0]]) + "\n")
    return header


def block_parameters(workdir):
    import blocks
    Path(workdir).mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    if not Path(header).exists():
        deck = Path(os.environ.get("SIGNOFF_DIR", "")) / "run.sp"
        if not deck.exists():
            raise RuntimeError(f"neither {header} nor {deck} exists")
        header = deck_header(deck, Path(workdir) / "header.spice")
    figures = blocks.run_blocks(header, netlist, workdir)
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))
    return model_parameters.from_blocks(figures, sample=sample), figures


# the model bench
# The tester trims first: 16 chopped conversions in each test setting at its own Cp. From the same
# conversions it has the part's offset at polarity 0 (the first walk against the chopped result),
# and it writes START_CODE so that the first walk reaches the balance plus that offset at any Cp from
# 0 to 10 pF (design review DR2). The installation then converts with that START_CODE.

def tester_jobs(seed_base):
    jobs = []
    for low in (1, 0):
        for k in range(TRIM_CONVERSIONS):
            jobs.append(convert_job(len(jobs), 0.0, TESTER_CP, test=1, low=low, noise=1,
                                    seed=seed_base + len(jobs)))
    for chop in (0, 1):
        for ratio in NOISE_RATIOS:
            for k in range(NOISE_CONVERSIONS // (1 + chop)):
                jobs.append(convert_job(len(jobs), ratio, TESTER_CP, chop=chop, noise=1,
                                        seed=seed_base + len(jobs)))
    return jobs


def inl_jobs(start):
    return [convert_job(k, ratio, cp, start=start)
            for k, (cp, ratio) in enumerate((cp, ratio) for cp in INL_CP for ratio in INL_RATIOS)]


def recentred_start(parameters, offset_codes):
    """START_CODE that centres the first walk on the balance plus the offset over Cp from 0 to 10 pF.

    The offset is a voltage, so in codes it scales with the capacitance on X: at Cp = 0 it is k times
    the tester's, and the start moves by the mean of the two.
    """
    low_cp = model_parameters.scale(parameters, 0.6, 0.0)[1]
    tester = model_parameters.scale(parameters, 0.6, TESTER_CP)[1]
    share = 0.5 * (1.0 + tester / low_cp)
    start = START_CODE + round(share * offset_codes)
    if not 0 <= start <= 1023:
        raise ValueError(f"an offset of {offset_codes:g} codes moves START_CODE to {start}, off the DAC")
    return start


def tester_figures(trim_runs):
    """The tester's trim coefficients (chopped and plain) and the part's offset at polarity 0, in codes."""
    for run in trim_runs:
        if run["frames"] != 44:
            raise ValueError(f"a chopped conversion took {run['frames']:g} frames, not 44")
    trims = {}
    for label, key in (("", "result"), ("plain_", "walk1")):
        low = [run[key] / 8 for run in trim_runs[:TRIM_CONVERSIONS]]
        full = [run[key] / 8 for run in trim_runs[TRIM_CONVERSIONS:]]
        trims[label] = measure.trim(low, full)
    offset = measure.mean((run["walk1"] - run["result"]) / 8 for run in trim_runs)
    return trims, offset


def inl_figures(inl_runs, trims):
    count = len(INL_RATIOS)
    if len(inl_runs) != len(INL_CP) * count:
        raise ValueError(f"{len(inl_runs)} INL conversions, {len(INL_CP) * count} expected")
    figures = {}
    for label, key in (("", "result"), ("plain_", "walk1")):
        coefficients = trims[label]
        worst = (0.0, 0.0)
        for index, cp in enumerate(INL_CP):
            runs = inl_runs[index * count:(index + 1) * count]
            error = measure.worst_error(INL_RATIOS, [run[key] / 8 for run in runs], coefficients)
            figures[f"inl_{label}cp{round(cp * 1e12)}_lsb"] = error[0]
            worst = max(worst, error)
        figures[f"inl_{label}lsb"] = worst[0]
        figures[f"inl_{label}ratio"] = worst[1]
        figures[f"trim_{label}gain"] = coefficients[0]
        figures[f"trim_{label}offset_lsb"] = coefficients[1]
    return figures


def leak_lsb(model, parameters, workdir):
    """The second window's bias after a jump of 64 codes into it, against no jump (DR6), in LSB."""
    jobs = [window_job(0, 0.8743, TESTER_CP, 650, 714), window_job(1, 0.8743, TESTER_CP, 714, 714)]
    jumped, held = run_model(model, parameters, jobs, workdir)
    return (jumped["output_2"] - held["output_2"]) / model_parameters.scale(parameters, 0.8743, TESTER_CP)[1]


def noise_figures(noise_runs):
    """rms code noise of plain and of chopped conversions at each noise ratio, Cp = 10 pF; the row
    reads the larger."""
    plain_count, chopped_count = NOISE_CONVERSIONS, NOISE_CONVERSIONS // 2
    if len(noise_runs) != len(NOISE_RATIOS) * (plain_count + chopped_count):
        raise ValueError(f"{len(noise_runs)} noise conversions, "
                         f"{len(NOISE_RATIOS) * (plain_count + chopped_count)} expected")
    plain = noise_runs[:len(NOISE_RATIOS) * plain_count]
    chopped = noise_runs[len(NOISE_RATIOS) * plain_count:]
    figures = {
        "noise_plain_lsb": measure.pooled_rms(
            [[run["result"] / 8 for run in plain[k * plain_count:(k + 1) * plain_count]]
             for k in range(len(NOISE_RATIOS))]),
        "noise_chopped_lsb": measure.pooled_rms(
            [[run["result"] / 8 for run in chopped[k * chopped_count:(k + 1) * chopped_count]]
             for k in range(len(NOISE_RATIOS))]),
    }
    figures["noise_lsb"] = max(figures.values())
    return figures


def noise_terms(parameters, temperature_k, ratio=1.0, cp=TESTER_CP):
    """Each term's rms per window in LSB, an estimate from .noise and kT/C at the corner."""
    lsb_x, lsb_window = model_parameters.scale(parameters, ratio, cp)
    gains = model_parameters.path_gains(parameters)
    share = parameters["share_gain"] / 6
    sample_ktc = math.sqrt(4 * model_parameters.BOLTZMANN * temperature_k / parameters["cu"])
    ota = math.sqrt(max(parameters["sample_noise"] ** 2 - sample_ktc ** 2, 0.0))
    spread = share * math.sqrt(16 * sum(g * g for g in gains))
    terms = {
        "noise_path_ktc_lsb": spread * sample_ktc / lsb_window,
        "noise_path_ota_lsb": spread * ota / lsb_window,
        "noise_share_lsb": parameters["share_noise"] / lsb_window,
        "noise_preamp_lsb": parameters["preamp_noise"] / lsb_window,
        "noise_latch_lsb": parameters["latch_noise"] / parameters["preamp_gain"] / lsb_window,
    }
    terms["noise_window_lsb"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def seed_base():
    text = os.environ.get("SIGNOFF_SEED", "")
    if text and not text.isdigit():
        raise ValueError(f"SIGNOFF_SEED is {text!r}, not a number")
    return 1000 * (int(text) if text else 0) + 1


def model_bench():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    parameters, blocks = block_parameters(workdir)
    model = verilated()

    tester = run_model(model, parameters, tester_jobs(seed_base()), workdir / "tester")
    trim_runs, noise_runs = tester[:2 * TRIM_CONVERSIONS], tester[2 * TRIM_CONVERSIONS:]
    trims, offset = tester_figures(trim_runs)
    start = recentred_start(parameters, offset)

    figures = inl_figures(run_model(model, parameters, inl_jobs(start), workdir / "inl"), trims)
    figures["tester_offset_codes"] = offset
    figures["start_code"] = start
    figures.update(noise_figures(noise_runs))
    figures.update(noise_terms(parameters, blocks["temp_k"]))
    figures["leak_64_lsb"] = leak_lsb(model, parameters, workdir / "leak")
    figures["offset_lsb"] = offset_lsb(parameters)
    return figures


def offset_lsb(parameters):
    """The model's threshold offset (paths, preamplifier and latch) in LSB, at the window bench's setting."""
    lsb_x, lsb_window = model_parameters.scale(parameters, 0.8743, TESTER_CP)
    gains = model_parameters.path_gains(parameters)
    at_x = parameters["path_offset"] * sum(gains) / sum(g * w for g, w in zip(gains, model_parameters.WEIGHTS))
    return (at_x / lsb_x + (parameters["preamp_offset"] + parameters["latch_offset"] / parameters["preamp_gain"])
            / lsb_window)


# the walk's reach with the offset at three sigma (design review DR2)

REACH_RATIOS = [0.2 + 0.05 * k for k in range(17)]


def reach_jobs(parameters, sigma_lsb):
    """Plain and chopped walks from 492 and from a START_CODE recentred by the offset, at +-3 sigma."""
    _, lsb_window = model_parameters.scale(parameters, 0.8743, TESTER_CP)
    jobs, cases = [], []
    for sign in (1, -1):
        offset = 3 * sigma_lsb * sign * lsb_window
        shift = round(3 * sigma_lsb * sign)
        for start_label, start in (("492", START_CODE), ("recentred", START_CODE + shift)):
            for chop in (0, 1):
                label = f"{'chopped' if chop else 'plain'}_{start_label}_{'plus' if sign > 0 else 'minus'}"
                for ratio in REACH_RATIOS:
                    cases.append((label, ratio, offset, chop))
                    jobs.append(convert_job(len(jobs), ratio, TESTER_CP, chop=chop, start=start, offset=offset))
    return jobs, cases


def reach_figures(parameters, cases, results):
    """Each case's worst error over the ratios, against the balance (chopped) or the balance moved by the
    offset (plain), in LSB."""
    worst = {}
    for (label, ratio, offset, chop), run in zip(cases, results):
        _, lsb_window = model_parameters.scale(parameters, ratio, TESTER_CP)
        expected = 819.2 * ratio + (0.0 if chop else offset / lsb_window)
        key = "walk1" if not chop else "result"
        error = abs(run[key] / 8 - expected)
        worst[label] = max(worst.get(label, 0.0), error)
    return {f"reach_{label}_lsb": value for label, value in worst.items()}


def reach_bench(sigma_lsb):
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    parameters, _ = block_parameters(workdir)
    jobs, cases = reach_jobs(parameters, sigma_lsb)
    results = run_model(verilated(), parameters, jobs, workdir)
    return reach_figures(parameters, cases, results)


# the window bench's post

def window_post(path):
    import figures as window_figures
    values = window_figures.read_values(path)
    figures = window_figures.window(values)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    parameters, _ = block_parameters(workdir / "model")
    codes = [window_figures.window_code(values, index) for index in window_figures.WINDOWS]
    polarity = window_figures.need(values, "polarity")
    jobs = [window_job(0, window_figures.need(values, "ratio"), 1e-12 * window_figures.need(values, "cp_pf"),
                       *codes, polarity=int(polarity))]
    result = run_model(icarus(workdir / "model"), parameters, jobs, workdir / "model")[0]
    transistor = [window_figures.need(values, f"output_{index}") for index in window_figures.WINDOWS]
    model = [result["output_1"], result["output_2"]]
    worst, lsb, differences = measure.agreement(codes, transistor, model)
    figures["agreement_lsb"] = worst
    figures["model_window_lsb_uv"] = 1e6 * lsb
    drifts = [result["drift_1"], result["drift_2"]]
    for code, output, difference, drift in zip(codes, model, differences, drifts):
        figures[f"model_{code}_mv"] = 1e3 * output
        figures[f"model_minus_{code}_lsb"] = difference
        figures[f"model_x_drift_{code}_mv"] = 1e3 * drift
    return figures


def main(argv):
    try:
        if argv[1:] == ["model"]:
            figures = model_bench()
        elif len(argv) == 3 and argv[1] == "reach":
            figures = reach_bench(float(argv[2]))
        elif len(argv) == 3 and argv[1] == "window":
            path = argv[2]
            if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
                path = os.path.join(os.environ["SIGNOFF_DIR"], path)
            figures = window_post(path)
        else:
            print("usage: bench.py model | bench.py reach SIGMA_LSB | bench.py window FILE", file=sys.stderr)
            return 2
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

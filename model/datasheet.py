#!/usr/bin/env python3
"""The datasheet's generated tables and plots, from one values.csv of a sign-off run and the model."""

import argparse
import csv
import math
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import measure  # noqa: E402
import parameters as model_parameters  # noqa: E402

LIMITS = ROOT / "signoff" / "mirnull.limits.toml"
CONFIG = ROOT / "signoff" / "mirnull.toml"
GENERATOR = "model/datasheet.py (make datasheet)"
HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured in this run"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# the window bench's setting, which the plots share
RATIO = 0.8743
CP = 10e-12
BALANCE_CODE = 716

# benches whose netlist holds the drawn path's extraction (the whole circuit, or the offset bench's path)
EXTRACTED = {"window", "window_stretch", "window_polarity", "testmode", "testmode_low", "interferer",
             "interferer_4m", "supply", "offset", "convert"}
OWN_SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "logic flow"}

# Transistor figures that values.csv carries no row for, typed in from the README's runs. A figure
# with a row is taken from values.csv instead wherever that file has it.
RECORDED = {
    "window_threshold": {"run": "C3", "row": None, "unit": "code",
                         "values": {"tt": 716.42, "ss_hot": 716.82, "ff_cold": 716.26}},
    "testmode_threshold": {"run": "L1", "row": None, "unit": "code",
                           "values": {"tt": 614.81, "ss_hot": 615.43, "ff_cold": 614.54}},
    "testmode_low_threshold": {"run": "L1", "row": None, "unit": "code",
                               "values": {"tt": 205.00, "ss_hot": 205.38, "ff_cold": 204.85}},
    "window_714": {"run": "C3", "row": None, "unit": "mV",
                   "values": {"tt": 0.272, "ss_hot": 0.348, "ff_cold": 0.227}},
    "window_719": {"run": "C3", "row": None, "unit": "mV",
                   "values": {"tt": -0.291, "ss_hot": -0.269, "ff_cold": -0.276}},
    "rejection_2m6": {"run": "L1", "row": "rejection_2m6", "unit": "dB",
                      "values": {"tt": 29.33, "ss_hot": 29.32, "ff_cold": 29.39}},
    "rejection_4m": {"run": "L1", "row": "rejection_4m", "unit": "dB", "values": {"tt": 58.1}},
}


# specification rows

def spec_rows(limits=LIMITS, config=CONFIG):
    """Every row of the locked limits and of the configuration, in file order, with the corners."""
    locked = tomllib.loads(Path(limits).read_text())
    own = tomllib.loads(Path(config).read_text())
    corners = [corner["name"] for corner in locked.get("corner", [])]
    if not corners:
        raise ValueError(f"{limits} names no corner")
    rows = []
    for entry in locked.get("spec", []) + own.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise ValueError(f"row {entry.get('name')} has no limit")
        rows.append({
            "name": entry["name"],
            "bench": entry["figure"].split(".")[0],
            "min": entry.get("min"),
            "max": entry.get("max"),
            "unit": entry.get("unit", ""),
            "about": entry.get("about", entry["name"]),
            "stretch": bool(entry.get("stretch", False)),
            "corners": list(entry.get("corners", corners)),
        })
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise ValueError("a row is defined twice")
    return rows, locked["corner"]


# values.csv

def read_values(path, rows, corners):
    """The records of a values.csv, each checked against its row's unit and the corners."""
    known = {row["name"]: row for row in rows}
    records = []
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != HEADER:
            raise ValueError(f"{path}: the first line must be {','.join(HEADER)}")
        for number, fields in enumerate(table, 2):
            where = f"{path}:{number}"
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise ValueError(f"{where}: {len(fields)} fields, {len(HEADER)} expected")
            name, place, text, unit, netlist = fields
            if not NAME.fullmatch(name) or name not in known:
                raise ValueError(f"{where}: {name!r} is no row of the specification")
            words = place.replace(",", " ").split()
            if not words or words[0] not in corners:
                raise ValueError(f"{where}: {place!r} names no corner")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{where}: {name} is {text!r}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{where}: {name} is not a finite number")
            if unit != known[name]["unit"]:
                raise ValueError(f"{where}: {name} is in {unit!r}, the row is in {known[name]['unit']!r}")
            records.append({"row": name, "where": place, "corner": words[0], "detail": " ".join(words[1:]),
                            "value": value, "netlist": netlist})
    if not records:
        raise ValueError(f"{path}: no values")
    return records


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def detail_text(detail):
    """A where's words after the corner, readable: 'temp=27 vdd=3.3' becomes '27 C, 3.3 V'."""
    units = {"temp": "C", "vdd": "V"}
    words = []
    for word in detail.split():
        key, _, value = word.partition("=")
        words.append(f"{value} {units[key]}" if value and key in units else word)
    return ", ".join(words) if all("=" in word for word in detail.split()) else " ".join(words)


def cell(records, row, corner):
    """One result cell: the row's figure at the corner, the worst of its samples, or not measured."""
    if corner not in row["corners"]:
        return ""
    found = [record for record in records if record["row"] == row["name"] and record["corner"] == corner]
    if not found:
        return NOT_MEASURED
    samples = [record for record in found if record["detail"].startswith("sample ")]
    if samples:
        values = [record["value"] for record in samples]
        worst = max(values) if row["max"] is not None else min(values)
        return f"{number(worst)} (worst of {len(values)} samples)"
    text = " / ".join(number(record["value"]) for record in found)
    details = {record["detail"] for record in found if record["detail"]}
    if len(details) == 1:
        text += f" ({detail_text(details.pop())})"
    return text


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    parts = []
    if row["min"] is not None:
        parts.append(f">= {number(row['min'])}{unit}")
    if row["max"] is not None:
        parts.append(f"<= {number(row['max'])}{unit}")
    return ", ".join(parts) + (" (stretch)" if row["stretch"] else "")


def source(row):
    if row["bench"] in OWN_SOURCES:
        return OWN_SOURCES[row["bench"]]
    return "transistors, extracted path" if row["bench"] in EXTRACTED else "transistors, schematic"


def generated_line(what):
    return f".. Generated by {GENERATOR} from {what}. Do not edit; run make datasheet.\n"


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {entry}".rstrip() for entry in line[1:]]
    return "\n".join(out) + "\n"


def results_table(records, rows, corners, values_name, run):
    header = ["Row", "Limit"] + corners + ["From"]
    lines = [[f"``{row['name']}``: {row['about']}", limit_text(row)]
             + [cell(records, row, corner) for corner in corners] + [source(row)] for row in rows]
    return (generated_line(f"{values_name} (run {run})") + "\n"
            + list_table(header, lines, [40, 12] + [14] * len(corners) + [12]))


def corners_table(corners):
    lines = []
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['params']['vddd']:g}",
                      number(corner["temp"]), passives])
    return (generated_line("the corners of the specification's limits") + "\n"
            + list_table(["Corner", "MOS", "VDD (V)", "VDDD (V)", "Temperature (C)", "R and C"], lines,
                         [16, 10, 12, 12, 16, 12]))


def recorded(name, corner, records, run):
    """A transistor figure at a corner with the run it comes from: values.csv's row where it has one."""
    entry = RECORDED[name]
    if entry["row"]:
        found = [record["value"] for record in records if record["row"] == entry["row"] and record["corner"] == corner]
        if len(found) > 1:
            raise ValueError(f"{entry['row']} has {len(found)} values at {corner}")
        if found:
            return found[0], run
    if corner not in entry["values"]:
        return None, None
    return entry["values"][corner], entry["run"]


# model parameters and runs

def read_parameters(path):
    """A parameter file of the model: every field exactly once, each a finite number."""
    names = model_parameters.field_names()
    found = {}
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise ValueError(f"{path}:{number_}: expected 'name value'")
        name, text = parts
        if name not in names or name in found:
            raise ValueError(f"{path}:{number_}: {name} is unknown or given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number_}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number_}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing[:4])}")
    return found


def transfer(model, parameters, workdir):
    """The tester's trim at 10 pF and the conversions over Cs/Cf at both Cp, as the model bench runs them."""
    trim_runs = bench.run_model(model, parameters, bench.tester_jobs(1)[:2 * bench.TRIM_CONVERSIONS],
                                Path(workdir) / "tester")
    trims, offset = bench.tester_figures(trim_runs)
    start = bench.recentred_start(parameters, offset)
    runs = bench.run_model(model, parameters, bench.inl_jobs(start), Path(workdir) / "inl")
    return trims, offset, start, runs


def transfer_curves(runs, trims, ratios=bench.INL_RATIOS, cps=bench.INL_CP):
    """For each Cp: mean codes (chopped and first walk) and their trimmed errors against 819.2 Cs/Cf."""
    if len(runs) != len(ratios) * len(cps):
        raise ValueError(f"{len(runs)} conversions, {len(ratios) * len(cps)} expected")
    curves = {}
    for index, cp in enumerate(cps):
        part = runs[index * len(ratios):(index + 1) * len(ratios)]
        curve = {}
        for label, key in (("chopped", "result"), ("plain", "walk1")):
            codes = [run[key] / 8 for run in part]
            coefficients = trims["" if label == "chopped" else "plain_"]
            curve[label] = codes
            curve[f"{label}_error"] = [measure.trimmed(code, coefficients) - measure.ideal_code(ratio)
                                       for code, ratio in zip(codes, ratios)]
            curve[f"{label}_raw_error"] = [code - measure.ideal_code(ratio) for code, ratio in zip(codes, ratios)]
        curves[cp] = curve
    return curves


# rejection: the tone's amplitude at its worst phase against the 2 MHz carrier's at its best

CARRIER_HZ = 2e6
TONE_AMPLITUDE = 0.8
TONE_WINDOWS = 4
FREQUENCIES = [12.5e3 * k for k in range(10, 631)]


def rejection_jobs(frequencies, code=BALANCE_CODE):
    jobs = []
    for hz in frequencies:
        for phase in (0.0, 0.5 * math.pi):
            jobs.append(bench.tone_job(len(jobs), RATIO, CP, code, TONE_AMPLITUDE, hz, phase, TONE_WINDOWS))
    jobs.append(bench.tone_job(len(jobs), RATIO, CP, code, 0.0, CARRIER_HZ, 0.0, TONE_WINDOWS))
    return jobs


def rejection_curve(frequencies, outputs, carrier_hz=CARRIER_HZ):
    """Rejection in dB at each frequency from window outputs at phases 0 and 90 degrees and one without a
    tone; the model is linear in the tone, so the two phases give its amplitude."""
    frequencies = list(frequencies)
    if len(outputs) != 2 * len(frequencies) + 1:
        raise ValueError(f"{len(outputs)} window outputs for {len(frequencies)} frequencies")
    if carrier_hz not in frequencies:
        raise ValueError(f"the carrier's {carrier_hz:g} Hz is not among the frequencies")
    dc = outputs[-1]
    amplitudes = [math.hypot(outputs[2 * k] - dc, outputs[2 * k + 1] - dc) for k in range(len(frequencies))]
    carrier = amplitudes[frequencies.index(carrier_hz)]
    if carrier == 0.0:
        raise ValueError("the carrier gave no output")
    return [20.0 * math.log10(carrier / amplitude) if amplitude > 0.0 else math.inf for amplitude in amplitudes]


def at_frequency(frequencies, rejection, hz):
    frequencies = list(frequencies)
    for index, frequency in enumerate(frequencies):
        if math.isclose(frequency, hz, rel_tol=1e-9):
            return rejection[index]
    raise ValueError(f"{hz:g} Hz was not run")


# windows about the balance

WINDOW_CODES = list(range(706, 727))


def window_jobs(codes=WINDOW_CODES):
    jobs = [bench.window_job(k, RATIO, CP, code, code) for k, code in enumerate(codes)]
    jobs.append(bench.window_job(len(jobs), RATIO, CP, 714, 719))
    return jobs


def threshold(code_low, output_low, code_high, output_high):
    if output_low == output_high:
        raise ValueError("equal window outputs give no crossing")
    return code_low + (code_high - code_low) * output_low / (output_low - output_high)


# plots

def save(figure, path, description):
    """The figure as a PNG of 128 colours, which keeps each plot small, with its origin in the metadata."""
    import io
    from PIL import Image, PngImagePlugin
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Description", description)
    image.save(path, optimize=True, pnginfo=info)


def plot_code(plt, path, curves, points, description):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    curve = curves[CP]
    ratios = bench.INL_RATIOS
    top.plot(ratios, [819.2 * ratio for ratio in ratios], color="0.6", lw=0.8, label="819.2 Cs/Cf")
    top.plot(ratios, curve["chopped"], lw=1.2, label="model, chopped, untrimmed")
    bottom.plot(ratios, curve["chopped_raw_error"], lw=1.2, label="model, chopped, untrimmed")
    bottom.plot(ratios, curve["chopped_error"], lw=1.2, label="model, chopped, trimmed")
    for label, ratio, code, marker in points:
        top.plot([ratio], [code], marker, color="k", ms=6, label=label)
        bottom.plot([ratio], [code - 819.2 * ratio], marker, color="k", ms=6)
    top.set_ylabel("code (RESULT/8)")
    bottom.set_ylabel("code - 819.2 Cs/Cf (LSB)")
    bottom.set_xlabel("Cs/Cf (test settings at 0.25 and 0.75)")
    top.legend(fontsize=7, loc="upper left")
    bottom.legend(fontsize=7, loc="best")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, description)
    plt.close(figure)


def plot_error(plt, path, curves, description):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for cp, curve in curves.items():
        for label in ("chopped", "plain"):
            axis.plot(bench.INL_RATIOS, curve[f"{label}_error"], lw=1.1,
                      ls="-" if label == "chopped" else "--", label=f"{label}, Cp = {round(cp * 1e12)} pF")
    for bound in (-1.5, 1.5):
        axis.axhline(bound, color="r", lw=0.8, ls=":")
    axis.set_xlabel("Cs/Cf")
    axis.set_ylabel("trimmed error (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save(figure, path, description)
    plt.close(figure)


def plot_rejection(plt, path, frequencies, rejection, points, description):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    ceiling = 100.0
    axis.plot([hz / 1e6 for hz in frequencies], [min(value, ceiling) for value in rejection], lw=0.8,
              label="model, tt")
    for label, hz, value, marker in points:
        axis.plot([hz / 1e6], [value], marker, ms=6, label=label)
    axis.axhline(26, color="r", lw=0.8, ls=":", label="26 dB at 2.6 MHz")
    axis.set_ylim(-5, ceiling)
    axis.set_xlabel("interferer frequency (MHz)")
    axis.set_ylabel("rejection against 2 MHz (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, path, description)
    plt.close(figure)


def plot_windows(plt, path, windows, points, description):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for index, (corner, outputs) in enumerate(windows.items()):
        line, = axis.plot(WINDOW_CODES, [1e3 * value for value in outputs], lw=1.1, label=f"model, {corner}")
        for code, value, run in points.get(corner, []):
            axis.plot([code], [value], "o", color=line.get_color(), ms=6,
                      label=f"transistors, {corner} ({run})" if code == 714 else None)
    axis.axhline(0.0, color="0.5", lw=0.8)
    axis.set_xticks(WINDOW_CODES[::2])
    axis.set_xlabel("code")
    axis.set_ylabel("window output (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path, description)
    plt.close(figure)


def figure_rst(name, caption, what):
    return (generated_line(what) + "\n"
            f".. figure:: {name}.png\n   :width: 90%\n\n   " + caption + "\n")


# the whole datasheet

def generate(values_path, parameter_pattern, run, out, model=None, workdir=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    workdir = Path(workdir or tempfile.mkdtemp())
    model = model or bench.verilated()
    rows, corner_entries = spec_rows()
    corners = [corner["name"] for corner in corner_entries]
    records = read_values(values_path, rows, corners)
    values_name = Path(values_path).name
    parameters = {corner: read_parameters(parameter_pattern.format(corner=corner)) for corner in corners}
    written = []

    def write(name, text):
        (out / name).write_text(text)
        written.append(out / name)

    write("results.rst", results_table(records, rows, corners, values_name, run))
    write("corners.rst", corners_table(corner_entries))

    # transfer and trimmed error at tt
    trims, offset, start, runs = transfer(model, parameters["tt"], workdir / "transfer")
    curves = transfer_curves(runs, trims)
    points = []
    window_rows = []
    for label, name, ratio in (("window", "window_threshold", RATIO), ("testmode", "testmode_threshold", 0.75),
                               ("testmode_low", "testmode_low_threshold", 0.25)):
        value, source_run = recorded(name, "tt", records, run)
        points.append((f"transistors, {label} threshold ({source_run})", ratio, value,
                       {"window": "o", "testmode": "s", "testmode_low": "D"}[label]))
    for name, code, marker in (("up_714", 714, "^"), ("down_719", 719, "v")):
        found = [record["value"] for record in records if record["row"] == name and record["corner"] == "tt"]
        if found:
            points.append((f"transistors, {name} = {number(found[0])} ({run})", RATIO, code, marker))
        else:
            window_rows.append(name)
    missing = (f" The window bench's rows {' and '.join(window_rows)} were {NOT_MEASURED}, so their decisions"
               " are not shown." if window_rows else "")
    what = f"the model at tt with the parameters of run {run}"
    description = f"Model at tt (nominal parameters of run {run}) and transistor thresholds; {GENERATOR}"
    plot_code(plt, out / "code.png", curves, points, description)
    write("code.rst", figure_rst("code", (
        f"Mean code of chopped conversions against Cs/Cf at Cp = 10 pF, from the model at tt with the nominal "
        f"parameters of run {run}, before and after the tester's trim. The points are the transistors' "
        f"window thresholds at tt on the extracted path (runs "
        f"{', '.join(sorted({point[0].rsplit('(', 1)[1][:-1] for point in points}))}), the test settings at "
        f"their capacitor ratios of 0.75 and 0.25.{missing} Generated by {GENERATOR}."), what))

    plot_error(plt, out / "error.png", curves, f"Model at tt, trimmed error; {GENERATOR}")
    worst = {(label, cp): max(abs(value) for value in curve[f"{label}_error"])
             for cp, curve in curves.items() for label in ("chopped", "plain")}
    write("error.rst", figure_rst("error", (
        f"Trimmed error against Cs/Cf at Cp = 0 and 10 pF from the model at tt with the nominal parameters of "
        f"run {run}, noise off. The plain curves are the first walks of the same chopped conversions, trimmed "
        f"from the first walks of the tester's conversions. The dotted lines are the specification's 1.5 LSB. "
        f"Generated by {GENERATOR}."), what))

    # rejection at tt
    outputs = [result["output"] for result in
               bench.run_model(model, parameters["tt"], rejection_jobs(FREQUENCIES), workdir / "tone")]
    rejection = rejection_curve(FREQUENCIES, outputs)
    tone_points = []
    for name, hz in (("rejection_2m6", 2.6e6), ("rejection_4m", 4e6)):
        value, source_run = recorded(name, "tt", records, run)
        if value is not None:
            tone_points.append((f"transistors, {hz / 1e6:g} MHz ({source_run})", hz, value, "o"))
    plot_rejection(plt, out / "rejection.png", FREQUENCIES, rejection, tone_points,
                   f"Model at tt, rejection; transistor points; {GENERATOR}")
    runs_named = ", ".join(sorted({point[0].rsplit("(", 1)[1][:-1] for point in tone_points}))
    write("rejection.rst", figure_rst("rejection", (
        f"Rejection of a line tone through Cp = 10 pF over one window at code {BALANCE_CODE} against a 2 MHz "
        f"carrier of the same amplitude, each tone at its worst phase and the carrier at its best, from the "
        f"model at tt with the nominal parameters of run {run}. The tone runs for three windows before the one "
        f"that is read, so that its start has died away. Values above 100 dB are drawn at 100 dB. The points "
        f"are the interferer benches on the transistors with the extracted path (run {runs_named}). "
        f"Generated by {GENERATOR}."), what))

    # windows at the three corners
    windows, window_points, model_thresholds = {}, {}, {}
    for corner in corners:
        results = bench.run_model(model, parameters[corner], window_jobs(), workdir / f"windows_{corner}")
        windows[corner] = [result["output_1"] for result in results[:-1]]
        pair = results[-1]
        model_thresholds[corner] = threshold(714, pair["output_1"], 719, pair["output_2"])
        for code in (714, 719):
            value, source_run = recorded(f"window_{code}", corner, records, run)
            if value is not None:
                window_points.setdefault(corner, []).append((code, value, source_run))
    plot_windows(plt, out / "windows.png", windows, window_points,
                 f"Model windows at three corners; transistor windows; {GENERATOR}")
    write("windows.rst", figure_rst("windows", (
        f"Output of the first window from the operating point against the code at Cs/Cf = {RATIO} and "
        f"Cp = 10 pF, from the model with each corner's nominal parameters of run {run}. The points are the "
        f"window bench on the transistors with the extracted path at 714 and 719 (run C3), whose second window "
        f"follows the first. Generated by {GENERATOR}."), what))

    # the model's own figures
    lines = [
        ["trim gain, chopped", f"{trims[''][0]:.5f}"],
        ["trim offset, chopped (LSB)", f"{trims[''][1]:.3f}"],
        ["offset at polarity 0 at 10 pF (codes)", f"{offset:.2f}"],
        ["START_CODE written by the tester", str(start)],
    ]
    for cp in bench.INL_CP:
        for label in ("chopped", "plain"):
            lines.append([f"worst trimmed error, {label}, Cp = {round(cp * 1e12)} pF (LSB)",
                          f"{worst[(label, cp)]:.2f}"])
    for hz in (2.6e6, 4e6):
        value = at_frequency(FREQUENCIES, rejection, hz)
        lines.append([f"rejection at {hz / 1e6:g} MHz (dB)", "above 100" if value > 100 else f"{value:.1f}"])
    for corner in corners:
        lines.append([f"window threshold at {corner}, model (code)", f"{model_thresholds[corner]:.2f}"])
    write("model.rst", generated_line(f"the model with the nominal parameters of run {run}") + "\n" + list_table(["Model figure", "Value"], lines, [60, 20]))
    return written


def main(argv):
    parser = argparse.ArgumentParser(description="the datasheet's tables and plots")
    parser.add_argument("--values", required=True, help="values.csv of a sign-off run")
    parser.add_argument("--parameters", required=True, help="the model's parameter file, with {corner}")
    parser.add_argument("--run", required=True, help="name of the run behind values.csv and the parameters")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    arguments = parser.parse_args(argv[1:])
    if "{corner}" not in arguments.parameters:
        print("datasheet.py: --parameters must hold {corner}", file=sys.stderr)
        return 2
    try:
        written = generate(arguments.values, arguments.parameters, arguments.run, arguments.out)
    except (OSError, ValueError, RuntimeError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

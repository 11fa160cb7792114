"""The model's parameters: from the block runs' figures, or ideal, and written for the SystemVerilog model."""

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "mirnull_model.sv"
FRONTEND = ROOT / "circuits" / "frontend.sp"

BOLTZMANN = 1.380649e-23
CODE_STEP = 1.25 / 1024
PERIOD_S = 0.5e-6

# paths 1 2 3 5 6 7: 2 and 6 have the 7-unit integrator, and the weights are 0.7 and 1
WEIGHTS = (0.7, 1.0, 0.7, 0.7, 1.0, 0.7)
SEVEN_UNIT = (False, True, False, False, True, False)


def field_names(model=MODEL):
    """Every parameter the model reads, in the order of its class, arrays as NAME_K."""
    text = Path(model).read_text()
    body = re.search(r"class model_parameters;(.*?)endclass", text, re.S)
    if not body:
        raise ValueError(f"{model}: no model_parameters class")
    names = []
    for match in re.finditer(r"^\s*real (\w+)(?: \[(\d+)\])?;", body.group(1), re.M):
        name, count = match.group(1), match.group(2)
        names += [f"{name}_{k}" for k in range(int(count))] if count else [name]
    if not names:
        raise ValueError(f"{model}: the class has no fields")
    return names


def spice_value(text):
    """A SPICE number with its scale letter, e.g. 0.246p."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def frontend_capacitors(path=FRONTEND):
    """X's pad and wire estimates, read from the frontend's own lines."""
    found = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0].lower() in ("cpads", "cw_sense"):
            if parts[0].lower() in found:
                raise ValueError(f"{path}: {parts[0]} is given twice")
            found[parts[0].lower()] = spice_value(parts[3])
    for name in ("cpads", "cw_sense"):
        if name not in found:
            raise ValueError(f"{path}: no {name} line")
    return {"cpad": found["cpads"], "cwire": found["cw_sense"]}


def path_gains(parameters):
    return [parameters["path_gain7"] if seven else parameters["path_gain10"] for seven in SEVEN_UNIT]


def six_path_offset(offset, gain10, gain7):
    """One path's offset as the six independent offsets' rms sum, shared with the paths' signs."""
    gains = [gain7 if seven else gain10 for seven in SEVEN_UNIT]
    return offset * math.sqrt(sum(g * g for g in gains)) / sum(gains)


def ideal(temperature_k=300.15):
    """Nominal capacitor ratios, ideal levels and gains, no offsets, kT/C noise only."""
    unit = 100e-15
    parameters = {
        "cf": 20 * unit, "cts": 5 * unit, "ctl": 10 * unit, "cu": 200e-15, "cu_x": 200e-15, "cint_unit": 200e-15,
        "csh": 1e-12, "cpad": 1e-12, "cwire": 0.25e-12,
        "refn": 0.5, "ref_span": 1.25, "vmid_s": 1.0, "vmid_r": 1.0, "vmid_x": 1.0,
        "r_s": 240e3, "r_r": 6e3, "r_x": 26.4e3, "c_s": 10e-12, "c_r": 20e-12, "c_x": 20e-12,
        "r_bias": 100e3,
        "dac_zero": 0.0, "dacbuf_offset0": 0.0, "dacbuf_slope": 0.0,
        "path_gain10": 0.1, "path_gain7": 0.1 / 0.7, "path_offset": 0.0,
        "q_x": 0.0, "q_s": 0.0, "vg_start": 0.0, "vg_tau": 7e-6,
        "share_gain": 1.0, "preamp_gain": 40.0, "preamp_offset": 0.0, "latch_offset": 0.0,
    }
    tx1 = [0.4, 0.68, 0.8, 0.68, 0.4, 0.12, 0.0, 0.12]
    tx2 = [0.5, 0.15, 0.0, 0.15, 0.5, 0.85, 1.0, 0.85]
    for k in range(8):
        parameters[f"tx1_level_{k}"] = tx1[k]
        parameters[f"tx2_level_{k}"] = tx2[k]
    for i in range(10):
        parameters[f"dac_weight_{i}"] = 2**i / 1024
    kt = BOLTZMANN * temperature_k
    parameters["sample_noise"] = math.sqrt(4 * kt / parameters["cu"])
    parameters["share_noise"] = math.sqrt(2 * kt / (6 * parameters["csh"]))
    parameters["preamp_noise"] = 0.0
    parameters["latch_noise"] = 0.0
    return parameters


def need(figures, name):
    if name not in figures:
        raise ValueError(f"the block runs gave no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ValueError(f"the block runs gave {name} = {value}")
    return value


def from_blocks(figures, sample=False, frontend=FRONTEND):
    """Model parameters from one set of block-run figures at a corner, or at a corner's mismatch sample.

    The six drawn paths share one layout, so at nominal their offsets are equal and cancel where the
    negative paths cross into the share; the model then carries none. In a mismatch sample the one
    simulated path's offset is taken whole as the six paths' random offset, as the threshold_offset
    row takes it, which counts the layout's own offset as if it were random.
    """
    parameters = dict(frontend_capacitors(frontend))
    for name in ("cf", "cu", "csh", "cu_x"):
        parameters[name] = need(figures, f"{name}_f")
    parameters["cts"] = need(figures, "cts_f")
    parameters["ctl"] = need(figures, "ctl_f")
    parameters["cint_unit"] = need(figures, "cint_unit_f")

    # each run's levels as fractions of its own reference span
    refn, refp = need(figures, "tx_refn_v"), need(figures, "tx_refp_v")
    parameters["refn"] = refn
    parameters["ref_span"] = refp - refn
    vdb = need(figures, "tx2_vdb_v")
    for k in range(8):
        parameters[f"tx1_level_{k}"] = (need(figures, f"tx1_level_{k}_v") - refn) / (refp - refn)
        parameters[f"tx2_level_{k}"] = (need(figures, f"tx2_level_{k}_v") - refn) / (vdb - refn)
    dac_span = need(figures, "dac_span_v")
    parameters["dac_zero"] = need(figures, "dac_zero_v") / dac_span
    for i in range(10):
        parameters[f"dac_weight_{i}"] = need(figures, f"dac_w{i}_v") / dac_span
    for tap in ("s", "r", "x"):
        parameters[f"vmid_{tap}"] = need(figures, f"ref_vmid_{tap}_v")
        parameters[f"r_{tap}"] = need(figures, f"ref_r{tap}_ohm")
        parameters[f"c_{tap}"] = need(figures, f"ref_c{tap}_f")
    parameters["r_bias"] = need(figures, "rx_ohm")

    low, high = need(figures, "dacbuf_offset_204_v"), need(figures, "dacbuf_offset_819_v")
    parameters["dacbuf_slope"] = (high - low) / (819 - 204)
    parameters["dacbuf_offset0"] = low - 204 * parameters["dacbuf_slope"]

    gain10, gain7 = need(figures, "path_gain"), need(figures, "path_gain7")
    if gain10 <= 0.0 or gain7 <= 0.0:
        raise ValueError(f"path gains {gain10:g} and {gain7:g} must be positive")
    parameters["path_gain10"] = gain10
    parameters["path_gain7"] = gain7
    offset = need(figures, "path_offset_v")
    parameters["path_offset"] = six_path_offset(offset, gain10, gain7) if sample else 0.0
    parameters["q_x"] = need(figures, "q_x_c")
    parameters["q_s"] = need(figures, "q_s_c")
    parameters["vg_start"], parameters["vg_tau"] = virtual_ground_decay(
        need(figures, "vg_start_v"), need(figures, "vg_p2_v"))

    for name in ("share_gain", "preamp_gain"):
        parameters[name] = need(figures, name)
    parameters["preamp_offset"] = need(figures, "preamp_offset_v")
    parameters["latch_offset"] = need(figures, "latch_offset_v")

    kt = BOLTZMANN * need(figures, "temp_k")
    parameters["sample_noise"] = math.sqrt(4 * kt / parameters["cu"] + need(figures, "ota_noise_v2"))
    parameters["share_noise"] = math.sqrt(2 * kt / (6 * parameters["csh"]))
    parameters["preamp_noise"] = need(figures, "preamp_noise_v")
    parameters["latch_noise"] = need(figures, "latch_noise_v")
    return parameters


def virtual_ground_decay(start, after_two_periods):
    """Excess and time constant of the virtual grounds' common mode, from two readings 1 us apart."""
    if start == 0.0 or after_two_periods == 0.0:
        return start, 7e-6
    ratio = after_two_periods / start
    if not 0.0 < ratio < 1.0:
        raise ValueError(f"the virtual grounds' excess went from {start:g} to {after_two_periods:g} V, "
                         "which is no decay")
    return start, -2 * PERIOD_S / math.log(ratio)


def write(parameters, path, model=MODEL):
    names = field_names(model)
    missing = [name for name in names if name not in parameters]
    extra = [name for name in parameters if name not in names]
    if missing or extra:
        raise ValueError(f"parameters missing {missing}, unknown {extra}")
    lines = []
    for name in names:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def scale(parameters, ratio, cp, test=False, low=False):
    """LSB at X and the window output per code for a setting, from the parameters (for the noise terms)."""
    ctest = (parameters["cts"] + (0.0 if low else parameters["ctl"])) if test else 0.0
    cs = 0.0 if test else ratio * parameters["cf"]
    ctotal = cs + parameters["cf"] + ctest + cp + parameters["cpad"] + parameters["cwire"] + parameters["cu_x"]
    step = parameters["ref_span"] * sum(parameters[f"dac_weight_{i}"] * 2**i for i in range(10)) / sum(
        4**i for i in range(10))
    lsb_x = 0.5 * step * parameters["cf"] / ctotal
    gains = path_gains(parameters)
    lsb_window = parameters["share_gain"] * 16 * sum(g * w for g, w in zip(gains, WEIGHTS)) / 6 * lsb_x
    return lsb_x, lsb_window

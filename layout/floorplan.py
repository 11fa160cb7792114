"""Floorplan of the front end and the wire estimate of every inter-block net."""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Capacitance of a 0.2 um line with 0.6 um to a neighbour on each side, in F per um, as Magic
# extracts a 1 mm line with the kit's extraction rules (IHP SG13G2 Magic technology file, section
# extract, nominal variant: Metal2 18.18 aF/um2 to substrate and a sidewall coefficient of
# 40.98 aF/um over the spacing less 0.033 um; Metal3 11.99 aF/um2 and 37.68 aF/um, less 0.045 um).
# The neighbours are taken to VSS: they are shields or quiet lines.
CAP_PER_UM = {"Metal2": 0.157e-15, "Metal3": 0.143e-15}

# packing: drawn area over device area
PACK_ACTIVE = 4.0
PACK_PASSIVE = 1.5

# the drawn path, and its port labels from its layout (lower left at the origin)
PATH_SIZE = (264.0, 282.0)
PATH_PORTS = {
    "SAMP": (6.2, 8.7), "BOT": (9.0, 9.6), "TOP": (11.8, 10.5), "XFER": (14.6, 11.4),
    "EMPTY": (16.0, 12.3), "VMID_R": (34.2, 14.1), "VOCM": (35.6, 15.0), "X": (38.4, 17.7),
    "OUTP": (45.4, 21.3), "OUTN": (59.4, 24.9), "VMID_S": (66.4, 28.5), "PH1": (18.8, 70.5),
    "PH2": (21.6, 71.4), "PH1B": (20.2, 101.7), "PH2B": (23.0, 102.6), "IB": (27.2, 104.4),
    "SAMPB": (7.6, 129.0), "BOTB": (10.4, 129.9), "TOPB": (13.2, 130.8), "EMPTYB": (17.4, 131.7),
}

# Paths of opposite weight stand side by side, so that their offsets cancel over a short distance.
PATH_ORDER = [1, 5, 2, 6, 3, 7]
PATH_PITCH = 274.0
PATH_Y = 400.0

# channel trunks (y of the horizontal Metal3 run)
ANALOG = 380.0
LOGIC = 320.0
TIER = 232.0

# blocks below the row: contents, width, lower left; the height follows from the devices' area
BLOCKS = {
    "refladder": ([("refladder", 1)], 330, (10, 0)),
    "bridge": ([("bridge", 1)], 110, (10, 240)),
    "txbuf1": ([("txbuf", 1)], 40, (130, 240)),
    "txbuf2": ([("txbuf", 1)], 40, (175, 240)),
    "txmux1": ([("txmux", 1)], 20, (278, 290)),
    "taps": ([("phases_tap", 5), ("lsup", 5)], 110, (245, 240)),
    "txmux2": ([("txmux", 1)], 20, (302, 290)),
    "tx2ladder": ([("tx2ladder", 1)], 30, (385, 260)),
    "dacbuf": ([("dacbuf", 1)], 120, (420, 235)),
    "dac": ([("dac", 1), ("lsup_bare", 10)], 360, (350, 20)),
    "bias": ([("bias", 1)], 60, (560, 235)),
    "testsel": ([("phases_inv", 3), ("phases_nor", 1), ("lsup", 1)], 8, (121, 280)),
    "central": ([("phases_cmfb", 1), ("phases_drive", 2), ("phases_share", 1), ("phases_inv", 2),
                 ("lsup", 6)], 50, (1100, 250)),
    "share": ([("share", 1)], 150, (1170, 190)),
    "preamp": ([("preamp", 1)], 60, (1340, 240)),
    "latch": ([("latch", 1)], 30, (1420, 250)),
    "lsdown": ([("lsdown", 1)], 10, (1460, 250)),
}

# the control logic is not part of the front end; its top edge faces the logic channel
LOGIC_BLOCK = (720.0, 0.0, 360.0, 300.0)

# each path's level shifters and sample drive, under the left end of the path
STRIP = ([("lsup", 1), ("lsup_bare", 3), ("phases_path", 1)], 40.0, 340.0)


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}
    return float(match.group(1)) * scale[match.group(2).lower()[:1]]


def read_subcircuits():
    subcircuits = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$")[0].split(";")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text.strip() and not text.startswith("*"):
                lines.append(text)
        name = None
        for line in lines:
            fields = line.split()
            if fields[0].lower() == ".subckt":
                name = fields[1]
                subcircuits[name] = []
            elif fields[0].lower().startswith(".ends"):
                name = None
            elif name and fields[0][0] in "xX":
                subcircuits[name].append(fields)
    return subcircuits


def device_area(subcircuits, name):
    """Active and passive device area of a subcircuit, in um2."""
    active = passive = 0.0
    for fields in subcircuits[name]:
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields if "=" not in field][-1]
        count = float(params.get("m", 1))
        if model.startswith("sg13_"):
            width, length = spice_value(params["w"]), spice_value(params["l"])
            fingers = int(params.get("ng", 1))
            active += count * (width * (length + 0.6) + width / fingers * 0.6)
        elif model == "cap_cmim":
            width, length = spice_value(params["w"]), spice_value(params["l"])
            passive += count * (width + 1.2) * (length + 1.2)
        elif model in ("rppd", "rhigh"):
            width, length = spice_value(params["w"]), spice_value(params["l"])
            passive += count * (width + 0.4) * (length + 2.0)
        elif model in subcircuits:
            inner_active, inner_passive = device_area(subcircuits, model)
            active += count * inner_active
            passive += count * inner_passive
        else:
            raise SystemExit(f"floorplan.py: unknown model {model} in {name}")
    return active, passive


def block_area(subcircuits, contents):
    active = passive = 0.0
    for name, count in contents:
        inner_active, inner_passive = device_area(subcircuits, name)
        active += count * inner_active
        passive += count * inner_passive
    return active, passive, PACK_ACTIVE * active + PACK_PASSIVE * passive


def place():
    """Rectangles (x, y, width, height) of every block, with the device areas behind them."""
    subcircuits = read_subcircuits()
    rects, areas = {}, {}
    for index, number in enumerate(PATH_ORDER):
        x = 10.0 + index * PATH_PITCH
        rects[f"path{number}"] = (x, PATH_Y, *PATH_SIZE)
        active, passive = device_area(subcircuits, "path")
        areas[f"path{number}"] = (active, passive, PATH_SIZE[0] * PATH_SIZE[1])
        contents, width, y = STRIP
        active, passive, area = block_area(subcircuits, contents)
        rects[f"drive{number}"] = (x, y, width, math.ceil(area / width))
        areas[f"drive{number}"] = (active, passive, area)
    for name, (contents, width, (x, y)) in BLOCKS.items():
        active, passive, area = block_area(subcircuits, contents)
        rects[name] = (float(x), float(y), float(width), float(math.ceil(area / width)))
        areas[name] = (active, passive, area)
    return rects, areas


def overlaps(rects):
    names = sorted(rects)
    found = []
    for i, first in enumerate(names):
        x1, y1, w1, h1 = rects[first]
        for second in names[i + 1:]:
            x2, y2, w2, h2 = rects[second]
            if x1 < x2 + w2 and x2 < x1 + w1 and y1 < y2 + h2 and y2 < y1 + h1:
                found.append((first, second))
        x2, y2, w2, h2 = LOGIC_BLOCK
        if x1 < x2 + w2 and x2 < x1 + w1 and y1 < y2 + h2 and y2 < y1 + h1:
            found.append((first, "logic"))
    return found


def pin(rects, block, where="top", along=0.5):
    """A point on a block: a path port by name, or a point on one of its edges."""
    if block == "logic":
        x, y, width, height = LOGIC_BLOCK
    else:
        x, y, width, height = rects[block]
    if block.startswith("path"):
        dx, dy = PATH_PORTS[where]
        return (x + dx, y + dy)
    if where == "top":
        return (x + along * width, y + height)
    if where == "bottom":
        return (x + along * width, y)
    if where == "left":
        return (x, y + along * height)
    if where == "right":
        return (x + width, y + along * height)
    raise ValueError(where)


def route(points, trunk):
    """Metal3 and Metal2 length of a trunk at y = trunk with a drop to every point."""
    xs = [x for x, _ in points]
    return max(xs) - min(xs), sum(abs(y - trunk) for _, y in points)


def paths(port):
    return [(f"path{number}", port) for number in PATH_ORDER]


def nets(rects):
    """Every estimated net: frontend name, drive-bench name or None, pins, trunk, remark."""
    table = []

    def add(name, pins, trunk, remark, bench=None):
        points = [pin(rects, *item) for item in pins]
        table.append((name, bench, points, trunk, remark))

    # lines to the six paths
    add("sense", [("bridge", "top", 0.9)] + paths("X"), ANALOG, "X, six paths")
    add("vmid_s", [("refladder", "top", 0.9)] + paths("VMID_S"), ANALOG, "six paths")
    add("vmid_r", [("refladder", "top", 0.9)] + paths("VMID_R"), ANALOG, "six paths")
    add("vocm", [("refladder", "top", 0.9), ("share", "top", 0.1), ("preamp", "top")]
        + paths("VOCM"), ANALOG, "six paths, share, preamp")
    add("cm1", [("central", "top")] + paths("PH1"), ANALOG, "six paths", "cm1")
    add("cm1b", [("central", "top")] + paths("PH1B"), ANALOG, "six paths", "cm1b")
    add("cm2", [("central", "top")] + paths("PH2"), ANALOG, "six paths", "cm2")
    add("cm2b", [("central", "top")] + paths("PH2B"), ANALOG, "six paths", "cm2b")
    add("emp", [("central", "top"), ("share", "top", 0.5)] + paths("EMPTY"), ANALOG,
        "six paths, share", "emp")
    add("empb", [("central", "top"), ("share", "top", 0.5)] + paths("EMPTYB"), ANALOG,
        "six paths, share", "empb")
    for number, path in zip((4, 5, 6, 7, 8, 9), (1, 2, 3, 5, 6, 7)):
        add(f"ib{number}", [("bias", "top"), (f"path{path}", "IB")], ANALOG, f"path {path}")

    # each path's own lines
    for number in (1, 2, 3, 5, 6, 7):
        path, drive = f"path{number}", f"drive{number}"
        bench = number == 1
        x, y, width, height = rects[drive]
        for net, port in (("samp", "SAMP"), ("sampb", "SAMPB"), ("xf", "XFER"),
                          ("topb", "TOPB"), ("botb", "BOTB")):
            add(f"{net}{number}", [(drive, "top", 0.5), (path, port)], y + height,
                "drive to path", {"samp": "sd", "sampb": "sdb"}.get(net, net) if bench else None)
        for net, port in (("top", "TOP"), ("bot", "BOT")):
            add(f"{net}{number}", [(drive, "top", 0.5), (path, port)], y + height,
                "shifter to path and drive", net if bench else None)
        for net in ("hsmp", "hxfrb"):
            add(f"{net}{number}", [(drive, "left", 0.3), (drive, "right", 0.3)], y + 0.3 * height,
                "inside the drive strip", net if bench else None)
        add(f"o{number}p", [(path, "OUTP"), ("share", "top", 0.3)], ANALOG, "to the share")
        add(f"o{number}n", [(path, "OUTN"), ("share", "top", 0.3)], ANALOG, "to the share")
        # logic lines, both polarities, routed as a pair
        for line in ("SMP", "TOPN", "BOTN", "XFR"):
            for suffix in ("", "B"):
                add(f"{line}{number}{suffix}", [("logic", "top", 0.1), (drive, "bottom", 0.5)],
                    LOGIC, "logic to the drive strip",
                    f"{line.lower()}{suffix.lower()}" if bench else None)

    # transmitters
    for tap in range(5):
        add(f"s{tap}", [("taps", "top"), ("txmux1", "bottom"), ("txmux2", "bottom")],
            pin(rects, "taps", "top")[1], "taps to both muxes", f"s{tap}")
        add(f"sb{tap}", [("taps", "top"), ("txmux1", "bottom"), ("txmux2", "bottom")],
            pin(rects, "taps", "top")[1], "taps to both muxes", f"sb{tap}")
        add(f"TS{tap}", [("logic", "top", 0.05), ("taps", "top")], LOGIC, "logic to the taps",
            f"ts{tap}" if tap in (3, 4) else None)
        add(f"TS{tap}B", [("logic", "top", 0.05), ("taps", "top")], LOGIC, "logic to the taps",
            f"ts{tap}b" if tap in (3, 4) else None)
        add(f"l{tap}", [("refladder", "top", 0.3), ("txmux1", "bottom")], TIER, "ladder to mux 1")
        add(f"t{tap}", [("tx2ladder", "top"), ("txmux2", "right")],
            pin(rects, "txmux2", "right")[1], "ladder 2 to mux 2")
    add("tx1in", [("txmux1", "top"), ("txbuf1", "top")], 298.0, "mux to buffer", "tx1in")
    add("tx2in", [("txmux2", "top"), ("txbuf2", "top")], 298.0, "mux to buffer", "tx2in")
    add("tx1", [("txbuf1", "left"), ("bridge", "right", 0.8)], pin(rects, "txbuf1", "left")[1],
        "buffer to bridge")
    add("tx2", [("txbuf2", "left"), ("bridge", "right", 0.3)], pin(rects, "txbuf2", "left")[1],
        "buffer to bridge")
    add("vd", [("dac", "left"), ("dacbuf", "right")], pin(rects, "dacbuf", "right")[1],
        "DAC to buffer")
    add("vdb", [("dacbuf", "left"), ("tx2ladder", "right")], pin(rects, "tx2ladder", "right")[1],
        "buffer to ladder 2")
    add("vmid_x", [("refladder", "top", 0.1), ("bridge", "bottom")], TIER, "ladder to bridge")
    for bit in range(10):
        for suffix in ("", "B"):
            add(f"C{bit}{suffix}", [("logic", "top", 0.05), ("dac", "top", 0.4 + bit * 0.02)],
                LOGIC, "logic to the DAC shifters")
            # the shifters stand in a bank at the middle of the DAC's top edge
            add(f"hc{suffix.lower()}{bit}", [("dac", "top", 0.4 + bit * 0.02),
                                              ("dac", "top", 0.05 + bit * 0.1)],
                pin(rects, "dac", "top")[1], "shifter to its DAC switches")
    add("ib0", [("bias", "top"), ("txbuf1", "bottom")], TIER, "buffer 1")
    add("ib1", [("bias", "top"), ("txbuf2", "bottom")], TIER, "buffer 2")
    add("ib2", [("bias", "top"), ("dacbuf", "bottom")], TIER, "DAC buffer")
    add("ib3", [("bias", "top"), ("preamp", "top")], ANALOG, "preamp")
    add("testo", [("testsel", "left"), ("bridge", "right", 0.9)], pin(rects, "testsel", "left")[1],
        "test select")
    add("testb", [("testsel", "left"), ("bridge", "right", 0.9)], pin(rects, "testsel", "left")[1],
        "test select")
    add("full", [("testsel", "left"), ("bridge", "right", 0.9)], pin(rects, "testsel", "left")[1],
        "large test group")
    add("fullb", [("testsel", "left"), ("bridge", "right", 0.9)], pin(rects, "testsel", "left")[1],
        "large test group")
    add("htestlow", [("testsel", "left", 0.3), ("testsel", "right", 0.3)],
        pin(rects, "testsel", "left", 0.3)[1], "inside the test select")
    for suffix in ("", "B"):
        add(f"TESTLOW{suffix}", [("logic", "top", 0.05), ("testsel", "bottom")], LOGIC,
            "logic to the test select")

    # decision
    for net in ("trk", "trkb", "shr", "shrb"):
        add(net, [("central", "right"), ("share", "left"), ("preamp", "left")],
            pin(rects, "central", "right")[1], "share and preamp", net)
    add("lat", [("central", "right"), ("latch", "top")], 295.0, "latch", "lat")
    add("shp", [("share", "right"), ("preamp", "left")], pin(rects, "share", "right")[1], "preamp")
    add("shn", [("share", "right"), ("preamp", "left")], pin(rects, "share", "right")[1], "preamp")
    add("pop", [("preamp", "right"), ("latch", "left")], pin(rects, "preamp", "right")[1], "latch")
    add("pon", [("preamp", "right"), ("latch", "left")], pin(rects, "preamp", "right")[1], "latch")
    add("q", [("latch", "right"), ("lsdown", "left")], pin(rects, "latch", "right")[1], "shifter")
    add("DEC", [("lsdown", "bottom"), ("logic", "right", 0.9)], LOGIC, "logic")
    for line in ("PH1N", "PH2", "EMPTYN", "TRACK", "SHARE", "LATCH"):
        for suffix in ("", "B"):
            bench = line.lower() + suffix.lower()
            add(f"{line}{suffix}", [("logic", "top", 0.9), ("central", "bottom")], LOGIC,
                "logic to the shared drives", bench if line not in ("EMPTYN", "LATCH") else None)
    return table


def estimates():
    rects, areas = place()
    found = overlaps(rects)
    if found:
        raise SystemExit(f"floorplan.py: blocks overlap: {found}")
    routes = {}
    for name, bench, points, trunk, remark in nets(rects):
        routes[name] = (bench, *route(points, trunk), remark)

    # The two lines of a differential pair run side by side, so both take the longer route.
    for name in routes:
        if re.fullmatch(r"o\dp", name):
            partner = name[:-1] + "n"
            longer = max(routes[name][1:3], routes[partner][1:3], key=sum)
            for line in (name, partner):
                bench, _, _, remark = routes[line]
                routes[line] = (bench, *longer, remark)

    result = []
    for name, (bench, metal3, metal2, remark) in routes.items():
        capacitance = metal3 * CAP_PER_UM["Metal3"] + metal2 * CAP_PER_UM["Metal2"]
        result.append((name, bench, metal3, metal2, capacitance, remark))
    return rects, areas, result


def value_text(capacitance):
    return f"{capacitance * 1e12:.3f}p"


def length_text(metal3, metal2):
    parts = []
    if round(metal3):
        parts.append(f"{metal3:.0f} um M3")
    if round(metal2):
        parts.append(f"{metal2:.0f} um M2")
    return " + ".join(parts) or "under 1 um"


def simple_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(text) for text in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return lines + [rule]


def tables(rects, areas, result):
    lines = [".. Generated by layout/floorplan.py --tables; do not edit.", "",
             ".. rubric:: Block placements", ""]
    rows = []
    for name in sorted(rects, key=lambda item: (rects[item][1], rects[item][0])):
        x, y, width, height = rects[name]
        active, passive, _ = areas[name]
        rows.append([name, f"{x:.0f}", f"{y:.0f}", f"{width:.0f}", f"{height:.0f}",
                     f"{active:.0f}", f"{passive:.0f}"])
    x, y, width, height = LOGIC_BLOCK
    rows.append(["control logic", f"{x:.0f}", f"{y:.0f}", f"{width:.0f}", f"{height:.0f}", "", ""])
    lines += simple_table(["block", "x (um)", "y (um)", "width (um)", "height (um)",
                           "transistors (um2)", "R and C (um2)"], rows)
    lines += ["", ".. rubric:: Wire estimates", ""]
    rows = [[name, f"{metal3:.0f}", f"{metal2:.0f}", f"{capacitance * 1e15:.0f}", remark]
            for name, _, metal3, metal2, capacitance, remark in result]
    lines += simple_table(["net", "Metal3 (um)", "Metal2 (um)", "C (fF)", "reaches"], rows)
    return "\n".join(lines) + "\n"


CAPACITOR = re.compile(r"^cw_(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def check(files, result):
    """Names of the wire capacitors whose value differs from the floorplan, and nets with none."""
    wanted = {name.lower(): value_text(capacitance) for name, _, _, _, capacitance, _ in result}
    bench = {name.lower(): (bench, value_text(capacitance))
             for name, bench, _, _, capacitance, _ in result if bench}
    problems = []
    for path in files:
        text = pathlib.Path(path).read_text()
        found = {}
        for line in text.splitlines():
            match = CAPACITOR.match(line)
            if match:
                found[match.group(1).lower()] = (match.group(2).lower(), match.group(4).lower())
        if not found:
            problems.append(f"{path}: no wire capacitors")
            continue
        is_frontend = pathlib.Path(path).name == "frontend.sp"
        expected = wanted if is_frontend else {name: value for name, (_, value) in bench.items()}
        for name, value in expected.items():
            if name not in found:
                problems.append(f"{path}: no cw_{name}")
            elif found[name][1] != value.lower():
                problems.append(f"{path}: cw_{name} is {found[name][1]}, floorplan {value}")
            elif is_frontend and found[name][0] != name:
                problems.append(f"{path}: cw_{name} sits on {found[name][0]}")
            elif not is_frontend and found[name][0] != bench[name][0]:
                problems.append(f"{path}: cw_{name} sits on {found[name][0]}, not {bench[name][0]}")
        for name in found:
            if name not in expected:
                problems.append(f"{path}: cw_{name} is not in the floorplan")
    return problems


def update(files, result):
    """Rewrite the value and comment of every wire capacitor already in these decks."""
    by_name = {name.lower(): (value_text(capacitance), f"{length_text(metal3, metal2)}, {remark}")
               for name, _, metal3, metal2, capacitance, remark in result}
    for path in files:
        lines = pathlib.Path(path).read_text().splitlines()
        for index, line in enumerate(lines):
            match = CAPACITOR.match(line)
            if match and match.group(1).lower() in by_name:
                value, comment = by_name[match.group(1).lower()]
                head = f"cw_{match.group(1)} {match.group(2)} {match.group(3)} {value}"
                lines[index] = f"{head:<40s} $ {comment}"
        pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", help="write the placement and wire tables (reStructuredText)")
    parser.add_argument("--check", nargs="+", help="compare the wire capacitors of these decks")
    parser.add_argument("--update", nargs="+", help="rewrite the wire capacitors of these decks")
    parser.add_argument("--lines", action="store_true", help="print a capacitor line for every net")
    arguments = parser.parse_args()
    rects, areas, result = estimates()
    if arguments.tables:
        pathlib.Path(arguments.tables).write_text(tables(rects, areas, result))
    if arguments.lines:
        for name, bench, metal3, metal2, capacitance, remark in result:
            print(f"cw_{name.lower()} {name} VSS {value_text(capacitance)}  "
                  f"$ {length_text(metal3, metal2)}, {remark}")
    if arguments.update:
        update(arguments.update, result)
    if arguments.check:
        problems = check(arguments.check, result)
        for problem in problems:
            print(problem)
        return 1 if problems else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())

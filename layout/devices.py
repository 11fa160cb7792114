# KLayout: draw the kit's device PCells listed in $spec into one GDS of static cells
import json

import pya

with open(spec) as handle:
    variants = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("devices.py: no SG13_dev library (is KLAYOUT_PATH set to the kit's klayout folder?)")

# One PCell at a time, each flattened into a cell of its own name, so the kit's proxies drop out.
for variant in variants:
    proxy = layout.create_cell(variant["pcell"], "SG13_dev", variant["params"])
    if proxy is None:
        raise SystemExit(f"devices.py: SG13_dev has no PCell {variant['pcell']}")
    cell = layout.create_cell(variant["name"])
    cell.insert(pya.CellInstArray(proxy.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.write(out)

# ---------------------------------------------------------------------------
# pcell.py  one SG13_dev PCell to a GDS file, run by klayout
# ---------------------------------------------------------------------------
import json
import os

import pya

request = json.loads(os.environ["LNA_PCELL"])

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell: library SG13_dev not found, check KLAYOUT_PATH")
declaration = library.layout().pcell_declaration(request["pcell"])
if declaration is None:
    raise SystemExit(f"pcell: SG13_dev has no PCell {request['pcell']}")

params = {item.name: item.default for item in declaration.get_parameters()}
unknown = set(request["params"]) - set(params)
if unknown:
    raise SystemExit(f"pcell: {request['pcell']} has no parameter {sorted(unknown)}")
params.update(request["params"])

# flattened into a cell of our own name, so that gdstk sees plain shapes
top = layout.create_cell(request["cell"])
variant = layout.create_cell(request["pcell"], "SG13_dev", params)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(request["out"])

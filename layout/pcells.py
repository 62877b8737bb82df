# KLayout batch script: one GDS per SG13_dev PCell variant
# Run as: klayout -n sg13g2 -zz -r layout/pcells.py -rd spec=FILE
# FILE is JSON: {"out": folder, "cells": [{"name", "pcell", "params"}]}.
import json
import pathlib

import pya

request = json.loads(pathlib.Path(spec).read_text())
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("SG13_dev PCell library not loaded (KLAYOUT_PATH, -n sg13g2)")
folder = pathlib.Path(request["out"])
folder.mkdir(parents=True, exist_ok=True)

options = pya.SaveLayoutOptions()
options.write_context_info = False

# PCells one at a time
for cell in request["cells"]:
    layout = pya.Layout(True)
    layout.dbu = 0.001
    declaration = library.layout().pcell_declaration(cell["pcell"])
    if declaration is None:
        raise RuntimeError(f"no PCell {cell['pcell']}")
    variant = layout.add_pcell_variant(library, declaration.id(), cell["params"])
    top = layout.create_cell(cell["name"])
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    layout.write(str(folder / f"{cell['name']}.gds"), options)
    print(f"pcell {cell['name']}: {top.bbox().to_s()}")

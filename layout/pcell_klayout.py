import json
import os

import pya

# Run by klayout -zz -r, one PCell a process: PCELL_NAME, PCELL_PARAMS (JSON) and PCELL_OUT.
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(os.environ["PCELL_NAME"], "SG13_dev", json.loads(os.environ["PCELL_PARAMS"]))
if device is None:
    raise SystemExit(f"no PCell {os.environ['PCELL_NAME']}")

# A variant alone is not written, so it is placed in a plain cell and flattened there
top = layout.create_cell("device")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(os.environ["PCELL_OUT"])

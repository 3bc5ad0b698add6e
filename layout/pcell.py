# Runs inside KLayout (klayout -zz -r): one device of the kit's PCell library into its own GDS.
# Variables come from -rd: device, params (JSON of strings), name, out.
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the SG13_dev PCell library did not load; is KLAYOUT_PATH set?")

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(device_name := globals()["device"], "SG13_dev", json.loads(globals()["params"]))
if device is None or device.bbox().empty():
    raise SystemExit(f"PCell {device_name} gave no geometry")

# flatten the PCell variant into a plain cell of the given name
top = layout.create_cell(globals()["name"])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(globals()["out"])

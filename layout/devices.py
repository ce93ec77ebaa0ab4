# ----------------------------------------------------------------------------
# devices.py  kit PCells of the I/Q divider
# ----------------------------------------------------------------------------
import os
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

DEVICES = {
    "tail":     ("nmosHV", {"w": "56u",    "l": "1u",      "ng": 28}),
    "mirror":   ("nmosHV", {"w": "4u",     "l": "1u",      "ng": 2}),
    "sink":     ("nmosHV", {"w": "2u",     "l": "1u",      "ng": 1}),
    "load":     ("rppd",   {"w": "1u",     "l": "2.42u",   "b": 0}),
    "replica":  ("rppd",   {"w": "0.5u",   "l": "26u",     "b": 0}),
    "clockres": ("rppd",   {"w": "0.5u",   "l": "38.76u",  "b": 0}),
    "decap":    ("cmim",   {"w": "10u",    "l": "10u"}),
    "couple":   ("cmim",   {"w": "7.3u",   "l": "7.3u"}),
    "tap":      ("ptap1",  {}),
}

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/devices.gds"
layout = pya.Layout()
layout.dbu = 0.001

for name, (pcell, values) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", values)
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

layout.write(target)

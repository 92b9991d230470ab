# Kit PCells of a drawn cell

import json
import os
import sys

import pya

# read request
with open(request) as handle:
    devices = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
tap_texts = [layout.layer(63, 0), layout.layer(40, 0), layout.layer(31, 0)]

# make each PCell, one at a time
for device in devices:
    variant = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
    if variant is None:
        # KLayout's script runner turns SystemExit into exit code 0, so leave at once.
        sys.stderr.write(f"PCell {device['pcell']} not found in SG13_dev\n")
        sys.stderr.flush()
        os._exit(1)
    cell = layout.create_cell(device["name"])
    cell.copy_tree(variant)
    if device["pcell"] in ("ntap1", "ptap1"):
        # drop the tap label, which the kit's LVS would read as a tap resistor
        for index in tap_texts:
            for shape in list(cell.each_shape(index)):
                if shape.is_text():
                    shape.delete()
    print(f"pcell {device['name']}: {device['pcell']} {device['params']}")

# keep only the named copies
names = {device["name"] for device in devices}
for cell in list(layout.each_cell()):
    if cell.name not in names:
        layout.delete_cell(cell.cell_index())
layout.write(output)

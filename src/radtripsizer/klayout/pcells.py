# ------------------------------------------------------------------------------
# pcells.py    Draw each distinct SG13_dev PCell once into a GDS
# ------------------------------------------------------------------------------
import json

import pya

# job file from `klayout -zz -r pcells.py -rd job=FILE`: library, output GDS,
# and each cell's name, PCell and parameters as strings
with open(job) as handle:                                  # noqa: F821 (set by -rd)
    spec = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# cells
for entry in spec["cells"]:
    variant = layout.create_cell(entry["pcell"], spec["library"], dict(entry["params"]))
    if variant is None:
        raise RuntimeError(f"PCell {entry['pcell']} not found in library {spec['library']}")
    if variant.bbox().empty():
        raise RuntimeError(f"PCell {entry['pcell']} drew nothing for {entry['params']}")

    # a static copy under the job's name, so the GDS does not need the library
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = entry["name"]
    layout.delete_cell(variant.cell_index())

# output
options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.select_all_cells()
layout.write(spec["output"], options)
print(f"pcells: {len(spec['cells'])} cells written to {spec['output']}")

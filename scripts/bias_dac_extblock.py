# EXTBlock over the DAC's rppd
# Magic writes rppd without EXTBlock (111/0), so it is added here over the whole resistor poly,
# body and contact heads, with 0.2 um of margin (Rppd.d asks for 0.18 um).

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))


# Find the resistor poly
body = region(128, 0)
heads = region(5, 0).interacting(body.sized(1))
if body.is_empty() or heads.count() != 2 * body.count():
    sys.exit(f"{path}: expected two contact heads on each rppd body, found {heads.count()} on {body.count()}")

# Draw the block and write the file back
block = (body + heads).merged().sized(round(0.2 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"bias_dac: EXTBlock over {body.count()} rppd body in {path}")

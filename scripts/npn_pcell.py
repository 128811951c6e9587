# npn13G2 from the kit's PCell

import sys

import pya

emitters = int(nx)
path = out

# build the device
layout = pya.Layout()
layout.technology_name = "sg13g2"
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters, "le": "0.9u", "we": "0.07u"})
if pcell is None:
    print("npn_pcell: SG13_dev has no npn13G2; is KLAYOUT_PATH the kit's?", file=sys.stderr)
    sys.exit(1)

# freeze it under a name of its own
device = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
device.name = f"npn13G2_nx{emitters}"
device.write(path)
print(f"npn_pcell: wrote {device.name} to {path}, box {device.dbbox()}")

# klayout -zz -rd nx=8 -rd out=build/layout/npn13g2_nx8.gds -r layout/npn_cell.py
import pya

emitters = int(nx)
layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    raise RuntimeError("library SG13_dev not found (KLAYOUT_PATH must hold the kit's klayout folder)")

# one flat cell per size, named so that several can be read into magic together
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
if device is None:
    raise RuntimeError("npn13G2 pcell not created")
top = layout.create_cell("npn13g2_nx%d" % emitters)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
layout.write(out)

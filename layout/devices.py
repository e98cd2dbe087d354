# npn13G2 cells from the kit's PCell library, one GDS per emitter count
#
#   klayout -zz -rd nx="1 10" [-rd out=build/layout] -r layout/devices.py
#
# KLAYOUT_PATH must hold the kit's klayout folder so that SG13_dev is registered.

import os
import sys

import pya


# KLayout's -r runner exits 0 on sys.exit with a message and drops the
# message, so errors go to stderr and exit with status 1.
def fail(message):
    sys.stderr.write(message + "\n")
    sys.exit(1)

counts = [int(word) for word in globals().get("nx", "").replace(",", " ").split()]
if not counts:
    fail("devices.py: give the emitter counts, as in -rd nx=\"1 10\"")
folder = globals().get("out", "build/layout")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("devices.py: library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")
os.makedirs(folder, exist_ok=True)

for count in counts:
    if not 1 <= count <= 10:
        fail(f"devices.py: Nx={count} is outside the PCell's range of 1 to 10")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    name = f"npn13G2_nx{count}"
    top = layout.create_cell(name)

    # The PCell takes lengths as strings with units, like its CDF.
    variant = layout.create_cell("npn13G2", "SG13_dev", {
        "Nx": count, "Ny": 1, "le": "0.9u", "we": "0.07u", "model": "npn13G2",
    })
    if variant is None:
        fail("devices.py: SG13_dev has no npn13G2 PCell")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))

    # One static cell keeps Magic from seeing PCell names like npn13G2$1.
    top.flatten(True)
    top.prune_subcells()
    if top.bbox().empty():
        fail(f"devices.py: the PCell drew nothing for Nx={count}")

    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    box = top.dbbox()
    print(f"{path}: {name} {box.width():.3f} x {box.height():.3f} um, origin at ({box.left:.3f}, {box.bottom:.3f})")

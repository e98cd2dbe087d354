# Resistor marker layers that Magic leaves out of the GDS
#
#   klayout -zz -rd input=raw.gds -rd output=fixed.gds -r layout/postfix.py

import re
import sys

import pya


# KLayout's -r runner exits 0 on sys.exit with a message and drops the
# message, so errors go to stderr and exit with status 1.
def fail(message):
    sys.stderr.write(message + "\n")
    sys.exit(1)

source = globals().get("input")
target = globals().get("output")
if not source or not target:
    fail("postfix.py: give -rd input=GDS -rd output=GDS")

layout = pya.Layout()
layout.read(source)

psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)

# The kit's PCells draw EXTBlock over the whole pSD of rppd and rhigh, and
# rhigh also needs nSD there to be recognised as the high-ohmic resistor.
fixed = 0
for cell in layout.each_cell():
    match = re.match(r"(rppd|rhigh)_\d+$", cell.name)
    if not match:
        continue
    region = pya.Region(cell.shapes(psd)).merged()
    if region.is_empty():
        fail(f"postfix.py: resistor cell {cell.name} has no pSD")
    cell.shapes(extblock).insert(region)
    if match.group(1) == "rhigh":
        cell.shapes(nsd).insert(region)
    fixed += 1

if not fixed:
    fail(f"postfix.py: {source} has no rppd or rhigh cell")
layout.write(target)
print(f"postfix.py: marked {fixed} resistor cells")

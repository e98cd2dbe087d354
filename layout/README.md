# lna_feedback layout

`sh layout/build.sh` (or `make layout`) draws the block from `build/netlist/lna_feedback.spice`;
set `LAYOUT_NETLIST` to use another netlist, such as `design/lna_feedback.spice` before the
schematic's netlist exists. The script makes the npn13G2 cells from the kit's PCells
(`layout/devices.py`), runs Magic in batch on `layout/lna_feedback.tcl`, adds the resistor marker
layers that Magic leaves out (`layout/postfix.py`) and then moves the results to
`build/layout/lna_feedback.gds` and `build/layout/lna_feedback.lef`. A failed step leaves the
previous files alone. `make layout-rule` runs our own rule on the GDS (`layout/rules.py`): one
closed substrate ring around every device, and the sink mirror as a common-centroid row with a
dummy at each end.

Every size comes from the netlist. The floorplan places instances by name, so a device that is
missing from the netlist, or one that the floorplan has no place for, stops the build with the
netlist's file and line.

## Floorplan

The block is 198.76 x 198.76 um (39506 um2) inside a ptap ring tied to GND. The input capacitors
and the feedback capacitor fill the left column, with RFIN on Metal5 at the left edge. Their top
plates (b1) are joined on TopMetal2. The output capacitor sits at the bottom right, with RFOUT on
TopMetal2 at the right edge. The decoupling and soft-start capacitors are stacked above it, and
the header PMOS, in four rows of 50 fingers each, is in the top right corner.

The gain stage sits between the two columns at the bottom. Q1's three devices are stacked, with
the bases to the left and the collectors and emitters to the right. Q2 is beside them and RSER
and RF are just above. The sink mirror is one row of 23 devices with a dummy at each end and the
mirror's own device in the middle. Above it the middle column holds, from the bottom up, the
bias core PMOS, the start-up PMOS, the NMOS row with its substrate tie, the Q3 base chain in two
rows that fold back, the bipolar devices, and the bias and enable resistors. The header control
PMOS sit between the soft-start capacitor and the header.

Every MOS is drawn with the netlist's ng, so the finger width is w/ng. The MOS straps are on
Metal3. The gain stage, the sink row, the header and the capacitors are wired by hand on Metal3
to TopMetal2, and vcore reaches RL and RC2 on a wide TopMetal1 feed from the header. The other
nets are routed by the script on a 0.7 um grid of Metal4 and Metal5 tracks: each terminal first
gets a via to its nearest free grid node, then each net is joined by shortest paths. The script
checks its own wires for spacing between different nets before it writes the GDS.

## State

DRC and LVS are clean against the schematic's netlist, and `signoff extract` writes the extracted
netlist. The routed tracks are 0.4 um wide, which is enough for the bias currents but not for
more; the supply current reaches the gain stage through the TopMetal1 feed.

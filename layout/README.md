# lna_feedback layout

`sh layout/build.sh` (or `make layout`) draws the block from `build/netlist/lna_feedback.spice`;
set `LAYOUT_NETLIST` to use another netlist, such as `design/lna_feedback.spice` before the
schematic's netlist exists. The script makes the npn13G2 cells from the kit's PCells
(`layout/devices.py`), runs Magic in batch on `layout/lna_feedback.tcl`, adds the resistor marker
layers that Magic leaves out (`layout/postfix.py`) and then moves the result to
`build/layout/lna_feedback.gds`. A failed step leaves the previous GDS alone.

Every size comes from the netlist. The floorplan places instances by name, so a device that is
missing from the netlist, or one that the floorplan has no place for, stops the build with the
netlist's file and line.

## Floorplan

The block is 197 x 197 um inside a ptap ring tied to GND. The input capacitors and the feedback
capacitor fill the left column, with RFIN on Metal5 at the left edge. Their top plates (b1) are
joined on TopMetal2. The output capacitor sits at the bottom right, with RFOUT on TopMetal2 at
the right edge. The decoupling and soft-start capacitors are stacked above it, and the header
PMOS, in four parts of 25 fingers each, is in the top right corner.

The gain stage sits between the two columns at the bottom. Q1's three devices are stacked, with
the bases to the left and the collectors and emitters to the right. Q2 is beside them and RSER
and RF are just above. The sink mirror is one row of 23 devices with a dummy at each end. The
bias core, the base resistor chain, the start-up circuit and the header control fill the middle
column above.

The MOS straps are on Metal3. Wires between devices run on Metal3 and Metal4, and the capacitor
plates connect through Metal5 and TopMetal2. The script checks its own wires for spacing between
different nets before it writes the GDS.

## State

DRC is clean. LVS is not clean yet, because only the gain stage, the sink row, the header,
the capacitors and the ports are wired. The bias core, the start-up circuit and the header
control are placed and strapped but not yet connected.

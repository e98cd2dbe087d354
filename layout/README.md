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
rows that fold back, Q3 and QS with the reference mirror of the bias loop (MNR, MNS) beside them,
the bias and enable resistors, and at the top the PTAT core, eight QB and two QA in three rows on a
substrate tie. RR folds back in two rows of eight beside QS, the pair, its tail and loads sit
between the bias rows and the decoupling capacitors, and RSF stands beside Q2, just right of the
e2 column, so that the wire from c1 to it is short. The header control PMOS sit between the
soft-start capacitor and the header. Its two devices for partial VCC dips sit with the others of
their kind, MHN in the NMOS row and RENB at the end of the bias and enable resistors.

Besides the ring, six contacted substrate ties on GND keep every N+ point within 20 um of a tie
(13.9 um at worst), which is LU.b as `layout/kit_rules.py` measures it: a strip under the whole
sink row, joined to Q1's GND bar where it crosses it, one above the NMOS row, one beside Q3, one
above QS, one under the bias loop's NMOS row and one under the PTAT core. The core's tie reaches the
ring on a Metal2 strap at the left, and the others reach GND through the router. The substrate rings
of the kit's npn13G2 cells have no contacts, so they do not count as ties. The router keeps 0.6 um
from every capacitor plate on Metal5, the space that M5.f asks beside lines wider than 5 um.

## Wiring for current

The cell is signed off with R/C extraction, and one Via1 to Via4 cut is 9 to 20 ohm, so every
net that carries RF or supply current is drawn by hand with via arrays, never single cuts:

| Net | Path |
|---|---|
| b1 | Q1's bases join a 5.8 um wide column of via arrays from Metal1 to TopMetal2 at the left of Q1, and a TopMetal2 bar takes it to the capacitor plates |
| c1 | Q1's collectors and Q2's base have Metal1 pads with Via1 arrays, joined by a column on Metal2 and Metal3 that meets RL's lower end |
| e2 | Q2's emitter goes up a 4 um Metal4 column beside Q2 that lands on the sink drains and on RSER's upper end, and a 6 um Metal5 trunk runs over to RF |
| o2, fb | RSER's and RF's lower ends go down to Metal5 bars into the output and feedback capacitors' bottom plates |
| vc2 | Q2's collector pad reaches RC2 on a 3.9 um Metal2 bar |
| vcore | the header rows drain into a 3 um Metal4 bus, and TopMetal1 carries the rail to the decoupling capacitors and to via columns on RL and RC2 |
| VCC | the header sources meet a 3 um Metal4 bus, on which the port is labelled |
| GND | Q1's emitters go into a 3.2 um bar on Metal2 and Metal3 with a Metal1 foot on the ring; Metal2 to Metal4 over the ring make a frame around the block, and the decoupling capacitors' bottom plates reach the frame through Via4 arrays |

Each resistor that carries RF or supply current (RL, RC2, RF, RSER) has its Metal1 head carried
out past the kit's single row of Via1, so that Via1 and Via2 arrays can take the current. A few bias
connections are drawn by hand as well, because wire resistance there would shift the bias: RP's
upper end (a strap to the core's tie and the ring), RB's lower end to the b1 column, RB and the first RB3
joined at b3, and the core mirror's sources on one Metal3 bar. The MOS straps are on Metal3, 2 um
wide on the header.

Every other net carries bias current of at most tens of microamperes and is routed by the script
on a 0.7 um grid of Metal4 and Metal5 tracks, 0.4 um wide, with single cuts: each terminal first
gets a via to its nearest free grid node, then each net is joined by shortest paths. The script
checks its own wires for spacing between different nets before it writes the GDS.

The nets that an npn13G2 touches carry a label on our own metal next to the device. Extraction
puts the net's main node at its label and joins the npn13G2 terminals to that node, because the
device's own wires get no resistance. Without a label, Q1's base sat at the far end of b1's
routing, 95 ohm from the capacitors, in the R/C netlist.

## Net resistance

`bin/pauro netres NETLIST` lists, for every net of an R/C netlist, the resistance from the net's
main node (its port or label) to each device terminal, largest first, with bulk terminals reached
through substrate ties listed apart. Device names are those of the extracted netlist, so the
model and size tell which device is meant.

The table below is the output of `bin/pauro netres build/extracted/lna_feedback.spice --nets
b1,c1,e2,fb,o2,vc2,RFIN,RFOUT --top 3 --markdown` on the R/C netlist that `signoff extract
signoff/lna_feedback.toml` wrote from the layout of commit b6d7895. The same command on the R/C
netlist of commit 2419a4b, before the re-route, gave 146 ohm from b1 to the input and feedback
capacitors' plates, 58 ohm from e2 to RF and 47 ohm to the sink drains, 32 ohm on fb and 12 ohm on
o2.

| Net | Terminal | Device | Ohms |
|---|---|---|---|
| b1 | 1 | X19 rppd l=19.19u w=0.5u | 87.0 |
| b1 | 2 | X105 rppd l=9.85u w=1u | 15.3 |
| b1 | top | X234 cap_cmim l=66.08u w=66.08u | 0.3 |
| b1 | 5 more signal terminals | | 0.0 to 0.3 |
| c1 | 2 | X88 rppd l=2.41u w=4u | 2.2 |
| c1 | C | X367 npn13g2 nx=10 | 0.0 |
| c1 | C | X368 npn13g2 nx=10 | 0.0 |
| c1 | 2 more signal terminals | | 0.0 to 0.0 |
| e2 | D | X86 sg13_lv_nmos w=6u l=0.5u | 20.1 |
| e2 | S | X244 sg13_lv_nmos w=6u l=0.5u | 20.1 |
| e2 | D | X322 sg13_lv_nmos w=6u l=0.5u | 19.7 |
| e2 | 40 more signal terminals | | 0.0 to 19.7 |
| fb | 2 | X189 rppd l=3.25u w=2u | 4.6 |
| fb | bottom | X273 cap_cmim l=51.64u w=51.64u | 0.0 |
| o2 | 2 | X300 rppd l=0.59u w=20u | 1.2 |
| o2 | bottom | X158 cap_cmim l=63.25u w=63.25u | 0.0 |
| vc2 | 2 | X353 rppd l=1.57u w=4u | 2.1 |
| vc2 | C | XQ2 npn13g2 nx=8 | 0.0 |
| RFIN | bottom | X83 cap_cmim l=66.08u w=66.08u | 0.0 |
| RFIN | bottom | X234 cap_cmim l=66.08u w=66.08u | 0.0 |
| RFOUT | top | X158 cap_cmim l=63.25u w=63.25u | 0.0 |

The two rppd on b1 are RSN, which feeds the sense transistor QS's base (87 ohm of routing in series
with its 10 kohm), and RB (15 ohm in series with its 2.6 kohm), and both carry base current only.
The 20 ohm from e2 to the sink drains is in series with current sources of high output resistance
and so changes neither gain nor bias. The npn13G2 terminals read 0 ohm only because extraction joins
them at the label (see above), so the wires inside the device cells are not counted.

## State

DRC and LVS are clean against the schematic's netlist, and the block is signed off with
`parasitics = "rc"`. The routed bias tracks are 0.4 um wide with single cuts, which puts up to
about 100 ohm in series with a bias net; the connections where that would shift a current are
drawn by hand, as listed above. IR drop and electromigration are not checked.

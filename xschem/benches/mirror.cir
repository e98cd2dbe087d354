* Q3 to Q1 mirror ratio at the enabled operating point
* The probes name Q1's three devices, which the extracted netlist merges and
* renumbers, so this bench runs on the schematic netlist only.
VCC VCC 0 {vdd}
VPD PD 0 0
Rsource RFIN 0 50
Rload RFOUT 0 50

* The header's enable closes a loop through Q1's sensed base and the core
* rail, and with the bias loop a cold operating-point search failed at
* fast_devices_slow_passives, -40 C. The search starts from the enabled state.
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45

.control
op
let ic1 = @q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic] + @q.xdut.xq1c.qnpn13g2[ic]
let ib1 = @q.xdut.xq1a.qnpn13g2[ib] + @q.xdut.xq1b.qnpn13g2[ib] + @q.xdut.xq1c.qnpn13g2[ib]
* the reference into Q3's collector node also feeds both base resistors
let iref = @q.xdut.xq3.qnpn13g2[ic] + @q.xdut.xq3.qnpn13g2[ib] + ib1
let mirror_ratio = ic1 / (30 * iref)
print mirror_ratio
.endc

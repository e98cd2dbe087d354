* 2.44 GHz CW input at -10 dBm, supply current with and without it
.param pin_dbm=-10
VCC VCC 0 {vdd}
VPD PD 0 0
* the source's open-circuit amplitude is twice what it gives a matched 50 ohm load
VSRC src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))} 2.44e9)
Rsource src RFIN 50
Rload RFOUT 0 50

* KLU at pivot threshold 1, as in the startup bench, takes about half the
* default solver's time a step on the R/C netlist. The transient keeps
* cw_input's trapezoidal rule, 10 ps steps and default reltol, which read
* within 0.1 % of finer steps and tighter tolerances (doc/cw_input.rst).
.option rshunt=1e12
.option klu pivrel=1
* starting values as in cw_input
.nodeset v(xdut.b1)=0.780 v(xdut.b3)=0.785 v(xdut.b3x)=0.778 v(xdut.bs)=0.780 v(xdut.c1)=1.092
+ v(xdut.cs)=0.156 v(xdut.cs1)=1.093 v(xdut.db)=0.624 v(xdut.e2)=0.298 v(xdut.eb)=0.073
+ v(xdut.en)=1.292 v(xdut.enb)=0.001 v(xdut.es)=0.052 v(xdut.fb)=0.297 v(xdut.gf)=0.372
+ v(xdut.hg)=0.021 v(xdut.hs)=0.002 v(xdut.ks)=1.224 v(xdut.ksb)=0.001 v(xdut.na)=0.717
+ v(xdut.nb)=0.598 v(xdut.nr)=0.733 v(xdut.o2)=0.297 v(xdut.pdb)=1.498 v(xdut.pdi)=0.001
+ v(xdut.st)=0.375 v(xdut.vbias)=1.377 v(xdut.vc2)=1.360 v(xdut.vcore)=1.474 v(xdut.vr)=1.093

.control
* gmin stepping at 125 C
if $?temp
  if $temp > 100
    option noopiter gminfactor=2
  end
end
save i(vcc)
tran 10p 200n 0 10p

* The first point is the operating point, with the source still at 0 V. The
* current settles within about 150 ns of the input's start. 50 ns is exactly
* 122 cycles of the input, so the ripple averages out, and the drift compares
* the window's two halves.
let idd_quiet_ma = -i(vcc)[0] * 1e3
meas tran idd_settled avg i(vcc) from=150n to=200n
meas tran idd_first avg i(vcc) from=150n to=175n
meas tran idd_second avg i(vcc) from=175n to=200n
let idd_cw_ma = -idd_settled * 1e3
let idd_rise_pct = (idd_cw_ma / idd_quiet_ma - 1) * 100
let idd_drift_pct = (idd_second / idd_first - 1) * 100

* meas averages up to the last point of a run cut short, so such a run must
* give no figures
let tend = time[length(time) - 1]
if tend ge 199.99n
  print idd_quiet_ma idd_cw_ma idd_rise_pct idd_drift_pct
else
  echo "error: the transient stopped at $&tend s"
end
rusage time
.endc

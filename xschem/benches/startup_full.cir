* power-up ramps, PD pulses and VCC dips
.param vstart=1 tramp=1n tdip=1 wdip=1n pdstart=0 tpd=1 wpd=1n
VCC VCC 0 pwl(0 {vstart * vdd} {tramp} {vdd} {tdip} {vdd} {tdip + 1n} 0
+ {tdip + 1n + wdip} 0 {tdip + 2n + wdip} {vdd})
VPD PD 0 pwl(0 {pdstart * vdd} {tpd} {pdstart * vdd} {tpd + 1n} {vdd}
+ {tpd + 1n + wpd} {vdd} {tpd + 2n + wpd} 0)
Rsource RFIN 0 50
Rload RFOUT 0 50

* A 1 Tohm shunt on every node lets the operating points of the R/C netlist
* converge at every corner, and leaks at most 2 nA in all.
.option rshunt=1e12
* KLU solves the bias loop's R/C netlist about three times as fast as the
* default solver, with the same figures to 5 ns (typical, 27 C, extraction of
* ecdc328). Its operating points depend on the pivot threshold and on how the
* extraction numbered the nodes. Over 45 points (five corners, three
* temperatures, VCC 1.425, 1.5 and 1.575 V) they failed at 2 with pivrel
* 1e-3, at 0 and 1 on two extractions with 0.1, at 2 and 0 with 0.5, and at
* none on either with 1, which also matches the default solver's supply
* current within 1e-6. pivrel 1 costs about 70 % more time in a transient, so
* only the operating points and the cases that start enabled use it.
.option klu pivrel=1
* On the R/C netlist the trapezoidal rule stalls at some PD edges (typical,
* 125 C, pd100n), with either solver, so the transients use Gear.
* Each extraction numbers the wire nodes afresh, and on some numberings the
* timestep collapsed after a VCC dip (slow_devices_fast_passives, -40 C). The
* tighter truncation-error estimate (trtol 1 for 7) carried it through.
.option method=gear trtol=1
* The header's enable closes a loop through Q1's sensed base and the core
* rail, and with the bias loop a cold operating-point search failed at
* fast_devices_slow_passives, -40 C. The search starts from the enabled state.
.param ns_en=1.35 ns_hg=0.05 ns_vcore=1.45
.nodeset v(xdut.en)={ns_en} v(xdut.hg)={ns_hg} v(xdut.vcore)={ns_vcore}

.control
* Each case sets vstart tramp tdip wdip pdstart tpd wpd, runs to stop with the
* largest step given, and settles from the event time: the end of the ramp,
* the PD release or the end of the dip. The 10 ms ramp needs steps of 0.5 us
* or less, or the timestep collapses where the bias core starts.
set names  = ( ramp10n ramp10u ramp10m pdramp10n pdramp10u pd10n pd100n pd1u dip10n dip100n dip1u )
set vstart = ( 0       0       0       0         0         1     1      1    1      1       1     )
set tramp  = ( 10n     10u     10m     10n       10u       1n    1n     1n   1n     1n      1n    )
set pdstart = ( 0      0       0       1         1         0     0      0    0      0       0     )
set tpd    = ( 1       1       1       1n        1n        1u    1u     1u   1      1       1     )
set wpd    = ( 1n      1n      1n      5u        15u       10n   100n   1u   1n     1n      1n    )
set tdip   = ( 1       1       1       1         1         1     1      1    1u     1u      1u    )
set wdip   = ( 1n      1n      1n      1n        1n        1n    1n     1n   10n    100n    1u    )
set stop   = ( 5u      20u     10.005m 10u       20u       5u    5u     6u   5u     5u      6u    )
set step   = ( 2.5n    10n     0.5u    5n        10n       2.5n  2.5n   3n   2.5n   2.5n    3n    )
set event  = ( 10n     10u     10m     5.003u    15.003u   1.012u 1.102u 2.002u 1.012u 1.102u 2.002u )
* In the 10 ms ramp at fast_devices_slow_passives, 125 C, the timestep
* collapsed at VCC = 0.98 V, where the header turns on and the core rail rises
* within 20 us, with either solver, trtol 1 or 7 and the trapezoidal rule.
* reltol 1e-4 carries it through, but set for the whole deck it failed the
* operating point at typical, 27 C, so only that case runs with it
* (extraction of 06c91ba).
set casetol = ( 1e-3    1e-3    1e-4    1e-3      1e-3      1e-3  1e-3   1e-3 1e-3   1e-3    1e-3  )
set casepiv = ( 0.1     0.1     0.1     0.1       0.1       1     1      1    1      1       1     )

* enabled operating point
* Running results stay vectors in the previous case's plot, named by accplot,
* because a value passed through a variable keeps only six digits.
op
let iop = -i(vcc)
set reference = $curplot

* power-down operating point, which starts the running maxima
* The power-down operating point starts from the power-down state. From the
* enabled start it failed under KLU at typical and slow, -40 C on the
* extraction of ded9b5a.
alterparam ns_en = 0
alterparam ns_hg = 1.5
alterparam ns_vcore = 0
alterparam pdstart = 1
reset
op
let vce_acc = vecmax(v(xdut.c1))
let next = vecmax(v(xdut.vc2) - v(xdut.e2))
let vce_acc = (vce_acc + next + abs(vce_acc - next)) / 2
let next = vecmax(v(xdut.b3))
let vce_acc = (vce_acc + next + abs(vce_acc - next)) / 2
let next = vecmax(v(xdut.na))
let vce_acc = (vce_acc + next + abs(vce_acc - next)) / 2
let next = vecmax(v(xdut.nb) - v(xdut.eb))
let vce_acc = (vce_acc + next + abs(vce_acc - next)) / 2
let next = vecmax(v(xdut.cs) - v(xdut.es))
let vce_acc = (vce_acc + next + abs(vce_acc - next)) / 2
let lv_acc = vecmax(abs(v(xdut.e2)))
let next = vecmax(abs(v(xdut.gf)))
let lv_acc = (lv_acc + next + abs(lv_acc - next)) / 2
let next = vecmax(abs(v(xdut.e2) - v(xdut.gf)))
let lv_acc = (lv_acc + next + abs(lv_acc - next)) / 2
echo "power-down: vce_max $&vce_acc V, lv_max $&lv_acc V"
let settle_acc = 0
let ratio_acc = 1e9
set accplot = $curplot

* the cases start from the enabled state again
alterparam ns_en = 1.35
alterparam ns_hg = 0.05
alterparam ns_vcore = 1.45

foreach i 1 2 3 4 5 6 7 8 9 10 11
    alterparam vstart = $vstart[$i]
    alterparam tramp = $tramp[$i]
    alterparam pdstart = $pdstart[$i]
    alterparam tpd = $tpd[$i]
    alterparam wpd = $wpd[$i]
    alterparam tdip = $tdip[$i]
    alterparam wdip = $wdip[$i]
    reset
    option reltol=$casetol[$i]
    option pivrel=$casepiv[$i]
    tran 1n $stop[$i] 0 $step[$i]

    * every npn13G2 collector to emitter
    let vce = vecmax(v(xdut.c1))
    let next = vecmax(v(xdut.vc2) - v(xdut.e2))
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax(v(xdut.b3))
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax(v(xdut.na))
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax(v(xdut.nb) - v(xdut.eb))
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax(v(xdut.cs) - v(xdut.es))
    let vce = (vce + next + abs(vce - next)) / 2

    * sg13_lv mirror, source and bulk on GND
    let lv = vecmax(abs(v(xdut.e2)))
    let next = vecmax(abs(v(xdut.gf)))
    let lv = (lv + next + abs(lv - next)) / 2
    let next = vecmax(abs(v(xdut.e2) - v(xdut.gf)))
    let lv = (lv + next + abs(lv - next)) / 2

    * first time step back inside 1 % of the operating-point current for good
    let idd = -i(vcc)
    let outside = abs(idd - {$reference}.iop) gt (0.01 * {$reference}.iop)
    let last = vecmax(time * outside)
    let after = time gt last
    let tend = time[length(time) - 1]
    let back = vecmin(time * after + tend * (1 - after))
    let settle = (back - $event[$i]) * 1e6
    let settle = (settle + abs(settle)) / 2
    let ratio = idd[length(idd) - 1] / {$reference}.iop

    echo "case $names[$i]: vce_max $&vce V, lv_max $&lv V, settle $&settle us, settled current ratio $&ratio"

    let vce_acc = (vce + {$accplot}.vce_acc + abs(vce - {$accplot}.vce_acc)) / 2
    let lv_acc = (lv + {$accplot}.lv_acc + abs(lv - {$accplot}.lv_acc)) / 2
    let settle_acc = (settle + {$accplot}.settle_acc + abs(settle - {$accplot}.settle_acc)) / 2
    let ratio_acc = (ratio + {$accplot}.ratio_acc - abs(ratio - {$accplot}.ratio_acc)) / 2
    set accplot = $curplot
end

let vce_max = vce_acc
let lv_vmax = lv_acc
let settle_us = settle_acc
let settled_ratio_min = ratio_acc
print vce_max lv_vmax settle_us settled_ratio_min
.endc

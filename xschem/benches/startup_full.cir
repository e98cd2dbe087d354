* power-up ramps, PD pulses and VCC dips
.param vstart=1 tramp=1n tdip=1 wdip=1n ldip=0 edip=1n pdstart=0 tpd=1 wpd=1n
VCC VCC 0 pwl(0 {vstart * vdd} {tramp} {vdd} {tdip} {vdd} {tdip + edip} {ldip}
+ {tdip + edip + wdip} {ldip} {tdip + 2 * edip + wdip} {vdd})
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
* Every named net has a starting value, which the control block sets to the
* enabled state (at 27 or -40 C), the power-down state or all zero before
* each operating point. Under KLU the enabled operating point from the
* three-net start failed at fast, 27 C on the extraction of ded9b5a, and the
* power-down one at typical and slow, -40 C.
.param ns_b1=0.780 ns_b3=0.785 ns_b3x=0.778 ns_bs=0.780 ns_c1=1.092 ns_cs=0.156 ns_cs1=1.093
+ ns_db=0.624 ns_e2=0.298 ns_eb=0.073 ns_en=1.292 ns_enb=0.001 ns_es=0.052 ns_fb=0.297 ns_gf=0.372
+ ns_hg=0.021 ns_hs=0.002 ns_ks=1.224 ns_ksb=0.001 ns_na=0.717 ns_nb=0.598 ns_nr=0.733 ns_o2=0.297
+ ns_pdb=1.498 ns_pdi=0.001 ns_st=0.375 ns_vbias=1.377 ns_vc2=1.360 ns_vcore=1.474 ns_vr=1.093
.nodeset v(xdut.b1)={ns_b1} v(xdut.b3)={ns_b3} v(xdut.b3x)={ns_b3x} v(xdut.bs)={ns_bs}
+ v(xdut.c1)={ns_c1} v(xdut.cs)={ns_cs} v(xdut.cs1)={ns_cs1} v(xdut.db)={ns_db} v(xdut.e2)={ns_e2}
+ v(xdut.eb)={ns_eb} v(xdut.en)={ns_en} v(xdut.enb)={ns_enb} v(xdut.es)={ns_es} v(xdut.fb)={ns_fb}
+ v(xdut.gf)={ns_gf} v(xdut.hg)={ns_hg} v(xdut.hs)={ns_hs} v(xdut.ks)={ns_ks} v(xdut.ksb)={ns_ksb}
+ v(xdut.na)={ns_na} v(xdut.nb)={ns_nb} v(xdut.nr)={ns_nr} v(xdut.o2)={ns_o2} v(xdut.pdb)={ns_pdb}
+ v(xdut.pdi)={ns_pdi} v(xdut.st)={ns_st} v(xdut.vbias)={ns_vbias} v(xdut.vc2)={ns_vc2}
+ v(xdut.vcore)={ns_vcore} v(xdut.vr)={ns_vr}

.control
* Each case sets vstart tramp tdip wdip ldip edip pdstart tpd wpd, runs to stop
* with the largest step given, and settles from the event time: the end of the
* ramp, the PD release or the end of the dip. The 10 ms ramp needs steps of 0.5 us
* or less, or the timestep collapses where the bias core starts.
set names  = ( ramp10n ramp10u ramp10m pdramp10n pdramp10u pd10n pd100n pd1u dip10n dip100n dip1u dip500mv1u dip500mv100n dip600mv1u )
set vstart = ( 0       0       0       0         0         1     1      1    1      1       1     1          1            1          )
set tramp  = ( 10n     10u     10m     10n       10u       1n    1n     1n   1n     1n      1n    1n         1n           1n         )
set pdstart = ( 0      0       0       1         1         0     0      0    0      0       0     0          0            0          )
set tpd    = ( 1       1       1       1n        1n        1u    1u     1u   1      1       1     1          1            1          )
set wpd    = ( 1n      1n      1n      5u        15u       10n   100n   1u   1n     1n      1n    1n         1n           1n         )
set tdip   = ( 1       1       1       1         1         1     1      1    1u     1u      1u    1u         1u           1u         )
set wdip   = ( 1n      1n      1n      1n        1n        1n    1n     1n   10n    100n    1u    1u         100n         1u         )
set ldip   = ( 0       0       0       0         0         0     0      0    0      0       0     0.5        0.5          0.6        )
set edip   = ( 1n      1n      1n      1n        1n        1n    1n     1n   1n     1n      1n    5n         5n           5n         )
set stop   = ( 5u      20u     10.005m 10u       20u       5u    5u     6u   5u     5u      6u    6u         5u           6u         )
set step   = ( 2.5n    10n     0.5u    5n        10n       2.5n  2.5n   3n   2.5n   2.5n    3n    3n         2.5n         3n         )
set event  = ( 10n     10u     10m     5.003u    15.003u   1.012u 1.102u 2.002u 1.012u 1.102u 2.002u 2.01u    1.11u        2.01u      )
* In the 10 ms ramp at fast_devices_slow_passives, 125 C, the timestep
* collapsed at VCC = 0.98 V, where the header turns on and the core rail rises
* within 20 us, with either solver, trtol 1 or 7 and the trapezoidal rule.
* reltol 1e-4 carries it through, but set for the whole deck it failed the
* operating point at typical, 27 C, so only that case runs with it
* (extraction of 06c91ba).
set casetol = ( 1e-3    1e-3    1e-4    1e-3      1e-3      1e-3  1e-3   1e-3 1e-3   1e-3    1e-3  1e-3       1e-3         1e-3       )
set casepiv = ( 0.1     0.1     0.1     0.1       0.1       1     1      1    1      1       1     1          1            1          )

* starting values: enabled at 27 C, at -40 C, power-down, and all zero for
* the cases that ramp VCC from 0
set nsnames = ( b1 b3 b3x bs c1 cs cs1 db e2 eb en enb es fb gf hg hs ks ksb na nb nr o2 pdb pdi st
+ vbias vc2 vcore vr )
set nsenabled = ( 0.780 0.785 0.778 0.780 1.092 0.156 1.093 0.624 0.298 0.073 1.292 0.001 0.052
+ 0.297 0.372 0.021 0.002 1.224 0.001 0.717 0.598 0.733 0.297 1.498 0.001 0.375 1.377 1.360 1.474
+ 1.093 )
if $?temp
  if $temp < 0
  set nsenabled = ( 0.840 0.841 0.839 0.840 1.183 0.254 1.183 0.607 0.329 0.056 1.336 0.001 0.041
  + 0.328 0.394 0.027 0.001 1.139 0.000 0.791 0.598 0.754 0.328 1.498 0.001 0.412 1.413 1.378 1.480
  + 1.185 )
  end
end
set nspowerdown = ( 0 0 0 0 0 0 0 0 0 0 0 1.5 0 0 0 1.5 1.5 0 0 0 0 0 0 0 1.5 0 0 0 0 0 )
set nszero = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    alterparam ns_$nsnames[$k] = $nsenabled[$k]
end
reset

* enabled operating point
* Running results stay vectors in the previous case's plot, named by accplot,
* because a value passed through a variable keeps only six digits.
op
let iop = -i(vcc)
set reference = $curplot

* power-down operating point, which starts the running maxima
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    alterparam ns_$nsnames[$k] = $nspowerdown[$k]
end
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

foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alterparam vstart = $vstart[$i]
    alterparam tramp = $tramp[$i]
    alterparam pdstart = $pdstart[$i]
    alterparam tpd = $tpd[$i]
    alterparam wpd = $wpd[$i]
    alterparam tdip = $tdip[$i]
    alterparam wdip = $wdip[$i]
    alterparam ldip = $ldip[$i]
    alterparam edip = $edip[$i]
    if $vstart[$i] = 1
        foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
            alterparam ns_$nsnames[$k] = $nsenabled[$k]
        end
    else
        foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
            alterparam ns_$nsnames[$k] = $nszero[$k]
        end
    end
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

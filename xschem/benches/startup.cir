* power-up ramps, PD pulses and VCC dips, short form for every corner
* VCC ramps from vstart * vdd, then dips up to three times, each to its level
* ldip (V) through edges of edip, and PD is raised up to three times; a time
* of 1, 2 or 3 s puts a dip or pulse after the end of the run.
.param vstart=1 tramp=1n pdstart=0
.param tdip1=1 wdip1=1n tdip2=2 wdip2=1n tdip3=3 wdip3=1n
.param ldip1=0 ldip2=0 ldip3=0 edip1=1n edip2=1n edip3=1n
.param tpd1=1 wpd1=1n tpd2=2 wpd2=1n tpd3=3 wpd3=1n
VCC VCC 0 pwl(0 {vstart * vdd} {tramp} {vdd}
+ {tdip1} {vdd} {tdip1 + edip1} {ldip1} {tdip1 + edip1 + wdip1} {ldip1} {tdip1 + 2 * edip1 + wdip1} {vdd}
+ {tdip2} {vdd} {tdip2 + edip2} {ldip2} {tdip2 + edip2 + wdip2} {ldip2} {tdip2 + 2 * edip2 + wdip2} {vdd}
+ {tdip3} {vdd} {tdip3 + edip3} {ldip3} {tdip3 + edip3 + wdip3} {ldip3} {tdip3 + 2 * edip3 + wdip3} {vdd})
VPD PD 0 pwl(0 {pdstart * vdd}
+ {tpd1} {pdstart * vdd} {tpd1 + 1n} {vdd} {tpd1 + 1n + wpd1} {vdd} {tpd1 + 2n + wpd1} 0
+ {tpd2} 0 {tpd2 + 1n} {vdd} {tpd2 + 1n + wpd2} {vdd} {tpd2 + 2n + wpd2} 0
+ {tpd3} 0 {tpd3 + 1n} {vdd} {tpd3 + 1n + wpd3} {vdd} {tpd3 + 2n + wpd3} 0)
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
* only the enabled and power-down operating points use it, and the transients,
* which all start from VCC = 0, run at 0.01.
.option klu pivrel=1
* On the R/C netlist the trapezoidal rule stalls at some PD edges (typical,
* 125 C, pd100n), with either solver, so the transients use Gear.
* Each extraction numbers the wire nodes afresh, and on some numberings the
* timestep collapsed after a VCC dip (slow_devices_fast_passives, -40 C). The
* tighter truncation-error estimate (trtol 1 for 7) carried it through.
.option method=gear trtol=1
* ngspice takes one largest step for a whole transient. The power-down
* phases of pdramp10n and pdramp10u need no small steps, but the settling
* after their PD release does: with 10 ns steps pdramp10u's read 22 ns late
* against 2.5 ns steps. A 25 MHz sine and cosine of 1 mV, each on a 1 pF
* capacitor of its own, hold every step under 5 ns in up to four windows,
* from pacestartK for pacelenK (a whole number of 40 ns periods), through the
* truncation-error control, and leave the block alone. The partial dips run
* without them: held short after each return they cost a third of pdramp10n's
* transient, and without them the settling reads at most 46 ns late against
* steps under 1 ns (slow, -40 C), with vce_max within 1.1 mV.
.param pacestart1=1 pacestart2=2 pacestart3=3 pacestart4=4
.param pacelen1=1u pacelen2=1u pacelen3=1u pacelen4=1u
Bpace1 pace1 0 V = 1m * ((time > {pacestart1}) * (time < {pacestart1 + pacelen1}) * sin(2 * pi * 25e6 * (time - {pacestart1}))
+ + (time > {pacestart2}) * (time < {pacestart2 + pacelen2}) * sin(2 * pi * 25e6 * (time - {pacestart2}))
+ + (time > {pacestart3}) * (time < {pacestart3 + pacelen3}) * sin(2 * pi * 25e6 * (time - {pacestart3}))
+ + (time > {pacestart4}) * (time < {pacestart4 + pacelen4}) * sin(2 * pi * 25e6 * (time - {pacestart4})))
Bpace2 pace2 0 V = 1m * ((time > {pacestart1}) * (time < {pacestart1 + pacelen1}) * (1 - cos(2 * pi * 25e6 * (time - {pacestart1})))
+ + (time > {pacestart2}) * (time < {pacestart2 + pacelen2}) * (1 - cos(2 * pi * 25e6 * (time - {pacestart2})))
+ + (time > {pacestart3}) * (time < {pacestart3 + pacelen3}) * (1 - cos(2 * pi * 25e6 * (time - {pacestart3})))
+ + (time > {pacestart4}) * (time < {pacestart4 + pacelen4}) * (1 - cos(2 * pi * 25e6 * (time - {pacestart4}))))
Cpace1 pace1 0 1p
Cpace2 pace2 0 1p

* Every named net has a starting value, which the control block sets to the
* enabled state (at 27 or -40 C), the power-down state or all zero before
* each operating point. Under KLU the enabled operating point from the
* three-net start failed at fast, 27 C on the extraction of ded9b5a, and the
* power-down one at typical and slow, -40 C.
.param ns_b1=0.780 ns_b3=0.785 ns_b3x=0.778 ns_bs=0.780 ns_c1=1.092 ns_cs=0.156 ns_cs1=1.093
+ ns_db=0.624 ns_e2=0.298 ns_eb=0.073 ns_en=1.292 ns_enb=0.001 ns_es=0.052 ns_fb=0.297 ns_gf=0.372
+ ns_hg=0.021 ns_hs=0.002 ns_ks=1.224 ns_ksb=0.001 ns_na=0.717 ns_nb=0.598 ns_nr=0.733 ns_o2=0.297
+ ns_pdb=1.498 ns_pdi=0.001 ns_st=0.375 ns_vbias=1.377 ns_vc2=1.360 ns_vcore=1.474 ns_vr=1.093
* At 125 C the enabled operating point runs without starting values. Since
* XRENB and XMHN came in, the gmin steps from the 27 C values met singular
* matrices at fast_devices_slow_passives, 125 C on the extraction of
* 04f1f6c, and without them the 12 startup runs at 125 C on two extractions
* converged, with the same figures.
.param nodesets=1
.if (nodesets == 1)
.nodeset v(xdut.b1)={ns_b1} v(xdut.b3)={ns_b3} v(xdut.b3x)={ns_b3x} v(xdut.bs)={ns_bs}
+ v(xdut.c1)={ns_c1} v(xdut.cs)={ns_cs} v(xdut.cs1)={ns_cs1} v(xdut.db)={ns_db} v(xdut.e2)={ns_e2}
+ v(xdut.eb)={ns_eb} v(xdut.en)={ns_en} v(xdut.enb)={ns_enb} v(xdut.es)={ns_es} v(xdut.fb)={ns_fb}
+ v(xdut.gf)={ns_gf} v(xdut.hg)={ns_hg} v(xdut.hs)={ns_hs} v(xdut.ks)={ns_ks} v(xdut.ksb)={ns_ksb}
+ v(xdut.na)={ns_na} v(xdut.nb)={ns_nb} v(xdut.nr)={ns_nr} v(xdut.o2)={ns_o2} v(xdut.pdb)={ns_pdb}
+ v(xdut.pdi)={ns_pdi} v(xdut.st)={ns_st} v(xdut.vbias)={ns_vbias} v(xdut.vc2)={ns_vc2}
+ v(xdut.vcore)={ns_vcore} v(xdut.vr)={ns_vr}
.endif

.control
* The cases of startup_full with each run cut to 1.5 us after its event,
* more than twice the slowest settling time and half a microsecond past the
* settling row's limit, and the 10 ms ramp replaced by a 100 us
* ramp, which is still slow against every settling time of the block. A DC
* sweep of VCC stood in for it first, but on some extractions it failed at
* VCC = 1.32 V, most likely where the enable's positive feedback folds the DC
* curve. startup_full keeps the 10 ms ramp.
*
* Every transient starts from VCC = 0. The PD pulses and VCC dips to 0 follow
* the 10 ns power-up in one transient, and the partial dips follow pdramp10n
* in another, each in a window of its own that starts with the pulse or dip
* and ends 1.5 us after it. The block has settled to within 1e-6 of its
* operating-point current at the end of each window. Starting from VCC = 0
* needs no enabled operating point, which at 125 C KLU only finds at pivot
* threshold 1 on every extraction, and a transient at that threshold takes
* twice as long.
set runs   = ( power-up ramp10u ramp100u pdramp10n pdramp10u )
set tramp  = ( 10n      10u     100u     10n       10u       )
set pdstart = ( 0       0       0        1         1         )
set tpd1   = ( 1.5u     1       1        1n        1n        )
set wpd1   = ( 10n      1n      1n       1u        11u       )
set tpd2   = ( 3.012u   2       2        2         2         )
set wpd2   = ( 100n     1n      1n       1n        1n        )
set tpd3   = ( 4.614u   3       3        3         3         )
set wpd3   = ( 1u       1n      1n       1n        1n        )
set tdip1  = ( 7.116u   1       1        2.5u      1         )
set wdip1  = ( 10n      1n      1n       1u        1n        )
set ldip1  = ( 0        0       0        0.5       0         )
set edip1  = ( 1n       1n      1n       5n        1n        )
set tdip2  = ( 8.628u   2       2        5.01u     2         )
set wdip2  = ( 100n     1n      1n       100n      1n        )
set ldip2  = ( 0        0       0        0.5       0         )
set edip2  = ( 1n       1n      1n       5n        1n        )
set tdip3  = ( 10.23u   3       3        6.62u     3         )
set wdip3  = ( 1u       1n      1n       1u        1n        )
set ldip3  = ( 0        0       0        0.6       0         )
set edip3  = ( 1n       1n      1n       5n        1n        )
set stop   = ( 12.732u  11.5u   101.5u   9.13u     12.5u     )
* With steps of 0.5 us the 100 us ramp left the PTAT core off at slow, 27 C
* (the current ended at 0.6 % of its operating point), so its steps stay at
* 0.2 us.
set step   = ( 5n       50n     0.2u     50n       0.1u      )
set pace1  = ( 1        1       1        1.003u    11.003u   )
set pacelen1 = ( 1u     1u      1u       1u        1u        )
set pace2  = ( 2        2       2        2         2         )
set pacelen2 = ( 1u     1u      1u       1u        1u        )
set pace3  = ( 3        3       3        3         3         )
set pacelen3 = ( 1u     1u      1u       1u        1u        )
set pace4  = ( 4        4       4        4         4         )
set pacelen4 = ( 1u     1u      1u       1u        1u        )

* windows, each with its transient and the time its settling starts from
set names  = ( ramp10n pd10n  pd100n pd1u   dip10n dip100n dip1u   ramp10u ramp100u pdramp10n pdramp10u dip500mv1u dip500mv100n dip600mv1u )
set run    = ( 1       1      1      1      1      1       1       2       3        4         5         4          4            4          )
set from   = ( 0       1.5u   3.012u 4.614u 7.116u 8.628u  10.23u  0       0        0         0         2.5u       5.01u        6.62u      )
set until  = ( 1.5u    3.012u 4.614u 7.116u 8.628u 10.23u  12.732u 11.5u   101.5u   2.5u      12.5u     5.01u      6.62u        9.13u      )
set event  = ( 10n     1.512u 3.114u 5.616u 7.128u 8.73u   11.232u 10u     100u     1.003u    11.003u   3.51u      5.12u        7.63u      )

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
if $?temp
  if $temp > 100
    alterparam nodesets = 0
  end
end
reset

* enabled operating point
* At 125 C its first Newton attempt is skipped and gmin falls by 2 a step, as
* in the op benches. With the default sequence it failed at
* slow_devices_fast_passives, 125 C on the extraction of ded4b75.
if $?temp
  if $temp > 100
    option noopiter gminfactor=2
  end
end
* Running results stay vectors in the previous case's plot, named by accplot,
* because a value passed through a variable keeps only six digits.
op
let iop = -i(vcc)
set reference = $curplot

* power-down operating point, which starts the running maxima
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    alterparam ns_$nsnames[$k] = $nspowerdown[$k]
end
alterparam nodesets = 1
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

* From VCC = 0 the operating point converged at pivot threshold 0.01 at all
* 120 points at 125 C (five corners, three supplies, eight extractions), and a
* transient at 0.01 takes a quarter to a half less time than at 0.1 or 1.
foreach i 1 2 3 4 5
    alterparam vstart = 0
    alterparam tramp = $tramp[$i]
    alterparam pdstart = $pdstart[$i]
    alterparam tpd1 = $tpd1[$i]
    alterparam wpd1 = $wpd1[$i]
    alterparam tpd2 = $tpd2[$i]
    alterparam wpd2 = $wpd2[$i]
    alterparam tpd3 = $tpd3[$i]
    alterparam wpd3 = $wpd3[$i]
    alterparam tdip1 = $tdip1[$i]
    alterparam wdip1 = $wdip1[$i]
    alterparam ldip1 = $ldip1[$i]
    alterparam edip1 = $edip1[$i]
    alterparam tdip2 = $tdip2[$i]
    alterparam wdip2 = $wdip2[$i]
    alterparam ldip2 = $ldip2[$i]
    alterparam edip2 = $edip2[$i]
    alterparam tdip3 = $tdip3[$i]
    alterparam wdip3 = $wdip3[$i]
    alterparam ldip3 = $ldip3[$i]
    alterparam edip3 = $edip3[$i]
    alterparam pacestart1 = $pace1[$i]
    alterparam pacelen1 = $pacelen1[$i]
    alterparam pacestart2 = $pace2[$i]
    alterparam pacelen2 = $pacelen2[$i]
    alterparam pacestart3 = $pace3[$i]
    alterparam pacelen3 = $pacelen3[$i]
    alterparam pacestart4 = $pace4[$i]
    alterparam pacelen4 = $pacelen4[$i]
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
        alterparam ns_$nsnames[$k] = $nszero[$k]
    end
    reset
    option pivrel=0.01
    tran 1n $stop[$i] 0 $step[$i]
    let idd = -i(vcc)
    let excess = abs(idd - {$reference}.iop) - 0.01 * {$reference}.iop

    foreach w 1 2 3 4 5 6 7 8 9 10 11 12 13 14
        if $run[$w] = $i
            let inside = (time ge $from[$w]) * (time le $until[$w])
            let away = 10 * (1 - inside)

            * every npn13G2 collector to emitter
            let vce = vecmax(v(xdut.c1) * inside - away)
            let next = vecmax((v(xdut.vc2) - v(xdut.e2)) * inside - away)
            let vce = (vce + next + abs(vce - next)) / 2
            let next = vecmax(v(xdut.b3) * inside - away)
            let vce = (vce + next + abs(vce - next)) / 2
            let next = vecmax(v(xdut.na) * inside - away)
            let vce = (vce + next + abs(vce - next)) / 2
            let next = vecmax((v(xdut.nb) - v(xdut.eb)) * inside - away)
            let vce = (vce + next + abs(vce - next)) / 2
            let next = vecmax((v(xdut.cs) - v(xdut.es)) * inside - away)
            let vce = (vce + next + abs(vce - next)) / 2

            * sg13_lv mirror, source and bulk on GND
            let lv = vecmax(abs(v(xdut.e2)) * inside)
            let next = vecmax(abs(v(xdut.gf)) * inside)
            let lv = (lv + next + abs(lv - next)) / 2
            let next = vecmax(abs(v(xdut.e2) - v(xdut.gf)) * inside)
            let lv = (lv + next + abs(lv - next)) / 2

            * first time step back inside 1 % of the operating-point current for
            * good; a window that ends outside reads the whole window, never less
            let outside = (excess gt 0) * inside
            let last = vecmax(time * outside)
            let tend = vecmax(time * inside)
            let after = (time gt last) * inside
            let back = vecmin(time * after + tend * (1 - after))
            let settle = (back - $event[$w]) * 1e6
            let settle = (settle + abs(settle)) / 2
            let ratio = vecmax(idd * (time eq tend)) / {$reference}.iop

            echo "case $names[$w]: vce_max $&vce V, lv_max $&lv V, settle $&settle us, settled current ratio $&ratio"

            let vce_acc = (vce + {$accplot}.vce_acc + abs(vce - {$accplot}.vce_acc)) / 2
            let lv_acc = (lv + {$accplot}.lv_acc + abs(lv - {$accplot}.lv_acc)) / 2
            let settle_acc = (settle + {$accplot}.settle_acc + abs(settle - {$accplot}.settle_acc)) / 2
            let ratio_acc = (ratio + {$accplot}.ratio_acc - abs(ratio - {$accplot}.ratio_acc)) / 2
            set accplot = $curplot
        end
    end
end

let vce_max = vce_acc
let lv_vmax = lv_acc
let settle_us = settle_acc
let settled_ratio_min = ratio_acc
print vce_max lv_vmax settle_us settled_ratio_min
.endc

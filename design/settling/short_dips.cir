* short partial VCC dips with 1 ns edges, each after its own power-up
.param vlow=0.8 tdip=3u wdip=15n edge=1n
VCC VCC 0 pwl(0 0 10n {vdd} {tdip} {vdd} {tdip + edge} {vlow} {tdip + edge + wdip} {vlow}
+ {tdip + 2 * edge + wdip} {vdd})
VPD PD 0 0
Rsource RFIN 0 50
Rload RFOUT 0 50
.option rshunt=1e12 method=gear trtol=1 klu pivrel=0.01

.control
set lows = ( 0.8 0.7 0.6 0.9 0.7 )
set holds = ( 15n 15n 10n 15n 10n )
foreach i 1 2 3 4 5
    alterparam vlow = $lows[$i]
    alterparam wdip = $holds[$i]
    reset
    tran 0.1n 3.3u 0 1n

    * every npn13G2 from the dip on
    let inside = time ge 2.99u
    let vce = vecmax(v(xdut.c1) * inside)
    let next = vecmax((v(xdut.vc2) - v(xdut.e2)) * inside)
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax(v(xdut.b3) * inside)
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax(v(xdut.na) * inside)
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax((v(xdut.nb) - v(xdut.eb)) * inside)
    let vce = (vce + next + abs(vce - next)) / 2
    let next = vecmax((v(xdut.cs) - v(xdut.es)) * inside)
    let vce = (vce + next + abs(vce - next)) / 2
    echo "case dip to $lows[$i] V for $holds[$i]: vce_max $&vce V"
end
.endc

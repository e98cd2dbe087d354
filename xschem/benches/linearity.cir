* two-tone intermodulation and single-tone compression, 50 ohm source and load
* The tones are -45 dBm each. At typical, 27 C the IM3 rises by 3.09 dB a dB
* from -50 to -45 dBm and by 3.24 from -45 to -40 dBm, where the follower
* nears its cut-off and the IIP3 reads 0.7 dB low.
.param ptone=-45 tones=1 single=0
.param lfirst=-50 lstart=-36 lstep=3 levels=5
VCC VCC 0 {vdd}
VPD PD 0 0
Vone src one dc 0 sin(0 {tones * sqrt(0.4 * 10 ** (ptone / 10))} 2.40e9)
Vtwo one two dc 0 sin(0 {tones * sqrt(0.4 * 10 ** (ptone / 10))} 2.48e9)
* The single tone at 2.44 GHz changes level every 5 periods (2.04918 ns),
* where the sine crosses zero: lfirst, then lstart, lstart + lstep and so on.
Bsingle two 0 V = {single} * sqrt(0.4 * pwr(10, ({lstart} - {lstep} + {lstep}
+ * min(floor(time * 0.488e9), {levels}) + ({lfirst} - {lstart} + {lstep})
+ * (time < 2.04918e-9)) / 10)) * sin(2 * pi * 2.44e9 * time)
Rsource src RFIN 50
Rload RFOUT 0 50

* A 1 Tohm shunt on every node lets the operating point of the R/C netlist
* converge at every corner. KLU takes a fifth of the default solver's time
* for a Newton iteration there.
.option rshunt=1e12
.option klu pivrel=0.01
* Every named net starts from its operating point on the R/C netlist of
* 2c24426 (typical, 27 C), and the control block moves the starts to -40 C
* values when it runs there. Newton then converges in about 15 iterations at
* -40 and 27 C, where dynamic gmin stepping took about 650. Above about 62 C
* the kit's npn13G2 (ngspice's VBIC model) fails the first Newton solve from
* any start, so at 125 C gmin stepping runs as before, with every pivot the
* largest in its column (pivrel 1), as in the other benches.
.param ns_b1=0.780 ns_b3=0.785 ns_b3x=0.778 ns_bs=0.780 ns_c1=1.092 ns_cs=0.156 ns_cs1=1.093
+ ns_db=0.624 ns_e2=0.298 ns_eb=0.073 ns_en=1.292 ns_enb=0.001 ns_es=0.052 ns_fb=0.297 ns_gf=0.372
+ ns_hg=0.021 ns_hs=0.002 ns_ks=1.224 ns_ksb=0.001 ns_na=0.717 ns_nb=0.598 ns_nr=0.733 ns_o2=0.297
+ ns_pdb=1.498 ns_pdi=0.001 ns_st=0.375 ns_vbias=1.377 ns_vc2=1.360 ns_vcore=1.474 ns_vr=1.093
* At 125 C the control block leaves the starting values out. Since XRENB
* and XMHN came in, the gmin steps from them met singular matrices at about
* one operating point in 65 at 125 C on each of three extractions of one
* layout (.ci/run of f698738, 9565d79 and 04f1f6c): mismatch samples of the
* sparam bench at slow_devices_fast_passives and the startup bench's enabled
* operating point at fast_devices_slow_passives. Without them all 306
* operating points at 125 C of the benches on the last two converged, with
* the same figures.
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
if $?temp
  if $temp > 100
    alterparam nodesets = 0
    reset
  end
end
* starts at -40 C
if $?temp
  if $temp < 0
    alterparam ns_b1=0.840
    alterparam ns_b3=0.841
    alterparam ns_b3x=0.839
    alterparam ns_bs=0.840
    alterparam ns_c1=1.183
    alterparam ns_cs=0.254
    alterparam ns_cs1=1.183
    alterparam ns_db=0.607
    alterparam ns_e2=0.329
    alterparam ns_eb=0.056
    alterparam ns_en=1.336
    alterparam ns_enb=0.001
    alterparam ns_es=0.041
    alterparam ns_fb=0.328
    alterparam ns_gf=0.394
    alterparam ns_hg=0.027
    alterparam ns_hs=0.001
    alterparam ns_ks=1.139
    alterparam ns_ksb=0.000
    alterparam ns_na=0.791
    alterparam ns_nb=0.598
    alterparam ns_nr=0.754
    alterparam ns_o2=0.328
    alterparam ns_pdb=1.498
    alterparam ns_pdi=0.001
    alterparam ns_st=0.412
    alterparam ns_vbias=1.413
    alterparam ns_vc2=1.378
    alterparam ns_vcore=1.480
    alterparam ns_vr=1.185
    reset
  end
end
define amplitude(wave, angle) 2 * sqrt(mean(wave * cos(angle)) ^ 2 + mean(wave * sin(angle)) ^ 2)

* two tones at 2.40 and 2.48 GHz, IM3 at 2.32 and 2.56 GHz
* The window is 12.5 ns, one period of the 80 MHz spacing, after 2.5 ns of
* settling. Samples are kept from 2.4 ns, because the first point of the
* linearized grid is not a simulated one.
if $?temp
  if $temp > 100
    option pivrel=1
  end
end
tran 10p 15n 2.4n 10p
linearize v(src) v(rfout)
let emf = v(src)[10,1259]
let out = v(rfout)[10,1259]
let phase = 2 * pi * (time[10,1259] - time[10])
let source = amplitude(emf, phase * 2.40e9)
let lower = amplitude(out, phase * 2.32e9)
let first = amplitude(out, phase * 2.40e9)
let second = amplitude(out, phase * 2.48e9)
let upper = amplitude(out, phase * 2.56e9)
let tone_dbm = 10 * log10(source * source / 0.4)
let im3_lower_dbm = 10 * log10(lower * lower * 10)
let im3_upper_dbm = 10 * log10(upper * upper * 10)
let iip3_lower_dbm = tone_dbm + 10 * log10(first / lower)
let iip3_upper_dbm = tone_dbm + 10 * log10(second / upper)
let iip3_dbm = iip3_lower_dbm
if iip3_upper_dbm < iip3_lower_dbm
  let iip3_dbm = iip3_upper_dbm
end
print tone_dbm im3_lower_dbm im3_upper_dbm iip3_lower_dbm iip3_upper_dbm iip3_dbm

* single tone, 40 points a period, gain in the last 2 periods of each level
alterparam tones=0
alterparam single=1
reset
if $?temp
  if $temp > 100
    option pivrel=1
  end
end
let step = 1 / (40 * 2.44e9)
let stop = 1200 * step
tran $&step $&stop
linearize v(src) v(rfout)
let segments = 6
let power = vector(segments)
let gain = vector(segments)
let segment = 0
while segment < segments
  let start = 200 * segment + 120
  let emf = v(src)[start,start + 79]
  let out = v(rfout)[start,start + 79]
  let phase = 2 * pi * (time[start,start + 79] - time[start])
  let source = amplitude(emf, phase * 2.44e9)
  let output = amplitude(out, phase * 2.44e9)
  let power[segment] = source * source / 0.4
  let gain[segment] = output / source
  let segment = segment + 1
end
let gain_db = 20 * log10(2 * gain[0])
let level_dbm = 10 * log10(power)
let compression_db = 20 * log10(gain[0] / gain)
print level_dbm compression_db
print gain_db

* The first level at which the gain has fallen by 1 dB against the first
* level's, interpolated linearly in input power from the level below. That
* is exact for a cubic term.
let ratio = gain / gain[0]
let limit = 10 ^ (-1 / 20)
let segment = 1
let found = 0
while segment < segments
  if found = 0
    if ratio[segment] <= limit
      let below = segment - 1
      let fraction = (ratio[below] - limit) / (ratio[below] - ratio[segment])
      let p1db_dbm = 10 * log10(power[below] + fraction * (power[segment] - power[below]))
      print p1db_dbm
      let found = 1
    end
  end
  let segment = segment + 1
end
if found = 0
  echo "no 1 dB compression up to the last level of the single tone"
end
.endc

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
* converge at every corner. KLU halves the time of a transient step there,
* and pivrel 1 is the threshold at which the startup bench's operating points
* converged on every extraction.
.option rshunt=1e12
.option klu pivrel=1
* The header's enable closes a loop through Q1's sensed base and the core
* rail, and with the bias loop a cold operating-point search failed at
* fast_devices_slow_passives, -40 C. The search starts from the enabled state.
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45

.control
define amplitude(wave, angle) 2 * sqrt(mean(wave * cos(angle)) ^ 2 + mean(wave * sin(angle)) ^ 2)

* two tones at 2.40 and 2.48 GHz, IM3 at 2.32 and 2.56 GHz
* The window is 12.5 ns, one period of the 80 MHz spacing, after 2.5 ns of
* settling. Samples are kept from 2.4 ns, because the first point of the
* linearized grid is not a simulated one.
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

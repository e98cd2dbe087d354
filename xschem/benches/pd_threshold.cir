* PD switching threshold, slow ramp down and up
VCC VCC 0 {vdd}
VPD PD 0 pwl(0 {vdd} 280u {0.3 * vdd} 400u 0 404u 0 524u {0.3 * vdd} 804u {vdd})
Rsource RFIN 0 50
Rload RFOUT 0 50

* The run starts in power-down, where every device is off. Under KLU the
* enabled operating point failed its gmin stepping at slow_devices_fast_passives,
* 125 C on the extraction of 08fb9b7, so the block is instead brought up by its
* own start-up, as in the startup bench's PD release.
* 1 Tohm on every node, for the power-down state
.option rshunt=1e12
* A DC sweep of PD failed to converge where the bias core shuts down or
* restarts, and so did a transient with steps longer than about 10 ns at the
* default reltol. At reltol 1e-4 the steps shrink by themselves at each
* switching event, and the 4 us limit only applies on the flat parts.
.option klu reltol=1e-4
.option method=gear trtol=1
* No starting values: with the power-down values as starts, the transient
* lost its timestep at the turn-on (fast_devices_slow_passives, -40 C, 1.575 V)
* on one extraction that runs through without them. The same case ran
* through with the starts at any other pivot threshold, so this bench is
* sensitive to the smallest change of its path at the switching events.

.control
* Each ramp takes 400 us, and the enabled current is the one at the end of
* the 4 us hold at PD = 0. The current lags PD when the block turns back on,
* so the falling threshold reads low, by 0.0006 VCC against 1 ms ramps at
* typical, 27 C.
* At 125 C the first Newton solve fails from any start (ngspice's VBIC model
* of the npn13G2), and stepping gmin down by 2 took 157 iterations for the
* power-down operating point where the default sequence took 1661.
if $?temp
  if $temp > 100
    option noopiter gminfactor=2
  end
end
tran 4u 804u 0 4u
let idd = -i(vcc)
let level = v(pd) / v(vcc)
meas tran iop find idd at=404u
let half = iop / 2

* thresholds, first crossing of half the enabled current each way
meas tran fall_cross find level when idd=half rise=1
meas tran rise_cross find level when idd=half fall=1 td=404u

* current up to 0.3 VCC on both ramps, the ratio farthest from 1
let below = level le 0.300001
let deviation = (idd / iop - 1) * below
let high = vecmax(deviation)
let low = vecmin(deviation)
if high + low ge 0
    let idd_ratio_worst = 1 + high
else
    let idd_ratio_worst = 1 + low
end

* A run cut short leaves no figures, whatever the crossings gave.
let tend = time[length(time) - 1]
if tend ge 803.99u
    let threshold_rise = rise_cross
    let threshold_fall = fall_cross
    print threshold_rise threshold_fall idd_ratio_worst
else
    echo "error: the ramp stopped at $&tend s"
end
.endc

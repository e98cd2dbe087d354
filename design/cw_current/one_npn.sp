* one npn13G2 with a 0.1 V drive at 2.44 GHz, fast HBT models, 125 C
.lib cornerHBT.lib hbt_bcs
.temp 125
VCC vcc 0 1.5
XQ c b 0 0 npn13G2 Nx=10
RL vcc c 150
VB bb 0 0.68
RB bb b 2k
CIN src b 10p
VS src 0 sin(0 0.1 2.44e9)
.control
* the runs in doc/cw_input.rst set these two by hand
set step = 5p
option reltol=1e-5
save i(vcc)
tran $step 100n 0 $step
meas tran iavg avg i(vcc) from=50n to=100n
.endc
.end

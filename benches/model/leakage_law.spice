pad leakage against pad voltage at -40, 85 and 125 C

* ----------------------------------------------------------------------------
* leakage_law.spice    pad leakage curves for the model
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- pad
* the slow ramp of the leakage bench, which keeps both SCRs blocking
vpad     pad    0      pwl(0 0 1m 0 51m {vdd})

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
option noopiter gminsteps=0
set wr_singlescale
set wr_vecnames
save v(pad) i(vpad)

option temp=-40
tran 0.5m 51m 1m 50u
linearize v(pad) i(vpad)
wrdata leakage_m40.txt v(pad) i(vpad)

option temp=85
tran 0.5m 51m 1m 50u
linearize v(pad) i(vpad)
wrdata leakage_85.txt v(pad) i(vpad)

option temp=125
tran 0.5m 51m 1m 50u
linearize v(pad) i(vpad)
wrdata leakage_125.txt v(pad) i(vpad)
.endc
.end

follower transfer, pad swept by a stiff source over the supply

* ----------------------------------------------------------------------------
* transfer.spice    DC transfer of input_core with its bias
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- blocks
* No SCR is placed, so the swept pad has no latched solution.
vpad     pad    0      1.5
xcore    pad out out vbp vdd 0  input_core
xbias    ibias vbp vdd 0        bias_mirror
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.dc vpad 0 {vdd} 0.01

.control
set wr_singlescale
set wr_vecnames
run
wrdata transfer.txt v(out)
.endc
.end

follower transfer, pad ramped slowly by a stiff source from 1 V below VSS to 1 V above VDD

* ----------------------------------------------------------------------------
* transfer.spice    slow transfer of input_core past both rails
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- blocks
* No SCR is placed, so the swept pad has no latched solution.
* Above the input range a DC sweep jumps to VDD, while the output of a ramp
* of some 0.35 V/ms bends over near 4.5 V; the ramp is what the pad sees.
vpad     pad    0      pwl(0 -1.0 20m {vdd + 1.0})
xcore    pad out out vbp vdd 0  input_core
xbias    ibias vbp vdd 0        bias_mirror
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
set wr_singlescale
set wr_vecnames
tran 10u 20m 0 10u
wrdata transfer.txt v(pad) v(xcore.in_int) v(out)
.endc
.end

follower slew, pad stepped by a stiff source from 0.5 V to 2.5 V and back

* ----------------------------------------------------------------------------
* slew.spice    large-step slew rates of input_core
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- blocks
* 1 ns edges at 1 us and 6 us
vpad     pad    0      pwl(0 0.5 1u 0.5 1.001u 2.5 6u 2.5 6.001u 0.5 10u 0.5)
xcore    pad out out vbp vdd 0  input_core
xbias    ibias vbp vdd 0        bias_mirror
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
set wr_singlescale
set wr_vecnames
save v(pad) v(out)
tran 1n 10u 0 1n
wrdata slew.txt v(pad) v(out)
.endc
.end

pad and IN_INT admittance at 1 MHz, pad held at 1.5 V

* ----------------------------------------------------------------------------
* network.spice    input network of delta_guard at 1 MHz
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- device
vpad     pad    0      dc 1.5 ac 1
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
* Source stepping from zero keeps both SCRs blocking, as in the pad_cap bench.
option noopiter gminsteps=0
set wr_singlescale
set wr_vecnames
op
let pad_dc = abs(i(vpad))
if pad_dc < 1e-6
  ac lin 1 1meg 1meg
  wrdata network.txt i(vpad) v(xdut.xcore.in_int)
else
  echo "network: the pad draws $&pad_dc A at the operating point"
end
.endc
.end

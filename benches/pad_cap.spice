capacitance added at the pad, biased at 1.5 V

* ----------------------------------------------------------------------------
* pad_cap.spice    capacitance added at the pad
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- pad
vpad     pad    0      dc 1.5 ac 1

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
* Source stepping ramps supply and pad together from zero, as at power-up, so the
* operating point keeps both SCRs blocking. A direct Newton start can land on the
* latched solution that a forced 3.5 V across scr_up allows.
option noopiter gminsteps=0
set wr_singlescale
set wr_vecnames

* blocking check, no table if an SCR conducts
op
let pad_dc = abs(i(vpad))
if pad_dc < 1e-6
  ac lin 1 1meg 1meg
  wrdata pad_cap.txt i(vpad)
else
  echo "pad_cap: the pad draws $&pad_dc A at the operating point"
end
.endc
.end

supply_sense lag after a supply step, and the late inverse against settled

* ----------------------------------------------------------------------------
* sense.spice    lag time constant and threshold of supply_sense
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- lag
* Its own supply steps from 0 V at 1 us, 1 ns edge.
vstep    step   0      pwl(0 0 1u 0 1.001u {vdd})
xlag     step 0 settled_lag settled_b_lag unsettled_lag  supply_sense

* ---------------------------------------------------------------- threshold
* settled is held by a stiff source, which takes over the lag resistor.
vdd      vdd    0      {vdd}
vsettled settled 0     0
xsense   vdd 0 settled settled_b unsettled  supply_sense

.dc vsettled 0 {vdd} 1m

.control
set wr_singlescale
set wr_vecnames
run
wrdata sense_switch.txt v(settled_b)
* 60 us holds eight time constants of the lag at ss_hot (7.2 us)
tran 20n 60u 0 20n
wrdata sense_lag.txt v(settled_lag)
.endc
.end

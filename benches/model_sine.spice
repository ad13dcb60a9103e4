model against transistors, 10 kHz sine from 0.3 to 2.7 V through 10 kohm

* ----------------------------------------------------------------------------
* model_sine.spice    sine reference for the real-number model
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- length
* 50 us at 2.7 V for the output to settle, then whole periods
.param sine_periods = 2
.csparam sine_stop = {50u + sine_periods * 100u}

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- source
* The sine starts at its crest. Started at 1.5 V, its step in slope fell
* between solver points and moved out by 0.1 mV when the step was halved.
vsrc     src    0      sin(1.5 1.2 10k 50u 0 90)
rsrc     src    pad    10k

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
* Halving the 40 ns step moves out by 1.0 uV at tt.
option reltol=1e-6 vntol=1e-9
save v(src) v(out)
tran 40n $&sine_stop 0 40n
set wr_singlescale
set wr_vecnames
wrdata model_sine.txt v(src) v(out)
.endc
.end

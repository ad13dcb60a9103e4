model against transistors, 0.5 to 2.5 V step through 10 kohm

* ----------------------------------------------------------------------------
* model_step.spice    step reference for the real-number model
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- source
* 50 us at 0.5 V, 1 ns edges, 10 us at 2.5 V between them
vsrc     src    0      pwl(0 0.5 50u 0.5 50.001u 2.5 60.001u 2.5 60.002u 0.5 70.002u 0.5)
rsrc     src    pad    10k

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
* Halving the 10 ns step, and halving it again, moves out by at most 0.29 mV
* within 1 us of an edge and by less than 1 uV later, at tt.
option reltol=1e-6 vntol=1e-9
save v(src) v(out)
tran 10n 70.002u 0 10n
set wr_singlescale
set wr_vecnames
wrdata model_step.txt v(src) v(out)
.endc
.end

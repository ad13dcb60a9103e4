model against transistors, slow ramps beyond each rail through 10 kohm

* ----------------------------------------------------------------------------
* model_beyond.spice    clamp reference for the real-number model
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- source
* 2.7 V to VDD + 1 V in 10 ms, back to 0.3 V, then 0.3 V to -1 V in 10 ms.
* The ramps are slow to keep the capacitive current out of the comparison.
* At 0.38 V/ms, the steepest ramp (VDD 5.5 V), 1 pF at the pad carries
* 0.38 nA, which is 0.04 % of the 1 uA above which the current is compared.
* Between the rails the pad draws 0.24 nA on the rising ramp at tt.
vsrc     src    0      pwl(0 2.7 50u 2.7 10.05m {vdd + 1} 10.051m 0.3 10.2m 0.3 20.2m -1)
rsrc     src    pad    10k

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
* Halving the 10 us step moves out by 0.016 mV and the pad current above
* 1 uA by 0.04 %, at tt.
save v(src) v(out) i(vsrc)
tran 1u 20.2m 0 10u
* ngspice counts the source current into its + node
let pad_i = -i(vsrc)
set wr_singlescale
set wr_vecnames
wrdata model_beyond.txt v(src) v(out) pad_i
.endc
.end

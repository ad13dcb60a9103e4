output error over a 0.3 to 2.7 V ramp through 10 kohm

* ----------------------------------------------------------------------------
* ramp.spice    output error over a slow input ramp
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- source
* 50 us at 0.3 V, then 2.4 V in 1 ms
vsrc     src    0      pwl(0 0.3 50u 0.3 1.05m 2.7 1.1m 2.7)
rsrc     src    pad    10k

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
save v(src) v(out)
tran 100n 1.1m 0 1u
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(src) v(out)
let error = abs(v(out) - v(src))

* The first 20 us are skipped because the output settles from the operating point there.
let error_v = -1
meas tran error_v max error from=20u to=1.1m
if error_v >= 0
  let error_mv = 1000 * error_v
  echo "error_mv = $&error_mv"
else
  echo "ramp: error measurement failed"
end
.endc
.end

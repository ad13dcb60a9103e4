follower offset at 1.5 V through 10 kohm

* ----------------------------------------------------------------------------
* offset.spice    follower offset at mid-range
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- source
vsrc     src    0      1.5
rsrc     src    pad    10k

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
save v(src) v(out)
tran 10n 20u 0 100n
let difference = v(out) - v(src)

* averaged over the last 5 us, after the output has settled
let offset_v = -1e3
meas tran offset_v avg difference from=15u to=20u
if offset_v > -1e3
  let offset_mv = 1000 * offset_v
  echo "offset_mv = $&offset_mv"
else
  echo "offset: measurement failed"
end
.endc
.end

idle supply current

* ----------------------------------------------------------------------------
* supply.spice    idle supply current
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
* The reference current has its own source, so i(vdd) holds the IP alone.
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
save i(vdd)
tran 10n 20u 0 100n
let supply = -i(vdd)

let supply_a = -1
meas tran supply_a avg supply from=10u to=20u
if supply_a >= 0
  let idd_ua = 1e6 * supply_a
  echo "idd_ua = $&idd_ua"
else
  echo "supply: measurement failed"
end
.endc
.end

pad leakage, pad swept from 0 V to the supply

* ----------------------------------------------------------------------------
* leakage.spice    pad leakage over the input range
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- pad
* A slow transient ramp stands in for a .dc sweep. Above the holding voltage an SCR
* has a second, latched solution for a forced pad voltage, and a DC sweep can land
* on it. At 100 V/s the displacement current of the pad is below 0.1 pA.
vpad     pad    0      pwl(0 0 1m 0 51m {vdd})

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
* Source stepping ramps supply and pad together from zero, as at power-up, so the
* operating point keeps both SCRs blocking. A direct Newton start can land on the
* latched solution that a forced 3.5 V across scr_up allows.
option noopiter gminsteps=0
save i(vpad)
tran 10u 51m 0 50u
let leakage = abs(i(vpad))

let leakage_a = -1
meas tran leakage_a max leakage from=1m to=51m
if leakage_a >= 0
  let pad_na = 1e9 * leakage_a
  echo "pad_na = $&pad_na"
else
  echo "leakage: measurement failed"
end
.endc
.end

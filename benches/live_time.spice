live_time: time after a supply step until the powered guard of scr_up takes hold

* ----------------------------------------------------------------------------
* live_time.spice    supply_sense alone after a supply step
* ----------------------------------------------------------------------------

.include ip/supply_sense.spice

* The supply stands at 0 V until 1 us and steps to VDD in 100 ns. Until
* settled_b falls, the shunts of scr_up are off and its coupling MIM is live
* on the powered chip; until unsettled falls, the pull-down of the shunt gate
* still holds it on the pad. Both times are counted from the end of the step,
* each where its node falls through 2 V.
vsupply  vdd 0  pwl(0 0 1u 0 1.1u {vdd})
xsense   vdd 0 settled settled_b unsettled  supply_sense

.control
tran 10n 40u
let t_on  = -1
let t_rel = -1
meas tran t_on  when v(settled_b)=2 fall=1 td=1.2u
meas tran t_rel when v(unsettled)=2 fall=1 td=1.2u
if t_on le 0 or t_rel le 0
  echo "live_time: a node did not fall through 2 V"
  quit 1
end
let live_us = (t_on - 1.1e-6) * 1e6
let pulldown_us = (t_rel - 1.1e-6) * 1e6
echo "live_us = $&live_us"
echo "pulldown_us = $&pulldown_us"
.endc

.end

scr_up_iv: forced-current I-V and ramp trigger of the VDD-to-pad SCR
* ----------------------------------------------------------------------------
* scr_up_iv.spice    I-V and ramp trigger of scr_up
* ----------------------------------------------------------------------------
.include ip/delta_guard.spice

* ---------------------------------------------------------------- forced current
* A forced current is stable on the S-shaped curve, so the current is stepped
* in log-spaced plateaus and the voltage read at the end of each one.
* settled_b and unsettled sit on the anode, as they do while settled lags the
* supply during a discharge or a pulsed measurement of the device, so the
* powered guard stays off.
iforce   0      force   pwl(0 1n 1 1n)
vsense   force  anode   0
xiv      anode  0       0       anode  anode  scr_up

* ---------------------------------------------------------------- ramp
vramp    rsrc    0       pwl(0 0 20n 24)
rramp    rsrc    ranode  100
xramp    ranode  0       0       settled_b  unsettled  scr_up
xsense   ranode  0       settled settled_b  unsettled  supply_sense

.control
set num_threads=1
save v(ranode) i(vramp) v(anode) i(vsense)

* ramp at 1.2 V/ns
* The ramp ends once the source drives 20 mA into the fired SCR: the anode has
* then passed its peak and is falling, 2 V under the source. A core that fires
* only near its DC trigger drops the anode by 7 V in some 30 ps, and the
* transient would crawl there (failure note 1.27).
stop when i(vramp) < -20e-3
tran 5p 25n
delete all
meas tran trigger_ramp_v max v(ranode)

* log-spaced plateaus, 20 a decade from 1 nA to 2 A
alter @vramp[pwl] = [ 0 0 1 0 ]
let decades = 20
let count   = 187
let steps   = vector(4 * count)
let now     = 0
let index   = 0
while index < count
  let level = 1e-9 * 10^(index / decades)
  if index = count - 1
    let level = 2
  end
  * each plateau lasts some ten settling times of the pad (0.1 pF x 0.08 V / I)
  let hold = 1e-13 / level
  if hold < 20e-9
    let hold = 20e-9
  end
  let steps[4 * index]     = now
  let steps[4 * index + 1] = level
  let now = now + hold
  let steps[4 * index + 2] = now
  let steps[4 * index + 3] = level
  let now = now + 0.05 * hold
  let index = index + 1
end
alter @iforce[pwl] = steps

* A 10 ns step limit carries the transient through the snapback, where
* larger steps stall it.
tran 1u $&now 0 10n
set wr_singlescale
set wr_vecnames
wrdata scr_up_iv.txt v(anode) i(vsense)
.endc

.end

scr_down_iv: forced-current I-V and ramp trigger of the pad-to-VSS SCR
* ----------------------------------------------------------------------------
* scr_down_iv.spice    I-V and ramp trigger of scr_down
* ----------------------------------------------------------------------------
.include ip/delta_guard.spice

* ---------------------------------------------------------------- forced current
* A forced current is stable on the S-shaped curve, so the current is stepped
* in log-spaced plateaus and the voltage read at the end of each one.
iforce   0      force  pwl(0 1n 1 1n)
vsense   force  pad    0
xiv      pad    0      scr_down

* ---------------------------------------------------------------- ramp
vramp    rsrc   0      pwl(0 0 20n 24)
rramp    rsrc   rpad   100
xramp    rpad   0      scr_down

.control
set num_threads=1
save v(rpad) v(pad) i(vsense)

* ramp at 1.2 V/ns
tran 5p 25n
meas tran trigger_ramp_v max v(rpad)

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
wrdata scr_down_iv.txt v(pad) i(vsense)
.endc

.end

power_up: supply ramps of 1 us and 10 us with the pad held through 10 kohm

* ----------------------------------------------------------------------------
* power_up.spice    supply ramp, settling and SCR quiet check
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- one chip
* The supply ramps from 1 us, or stands at vdd from the start (powered=1)
* for the idle reference.
.subckt rig params: level=0.3 ramp=1u powered=0
vsupply  vdd 0  pwl(0 {powered*vdd} 1u {powered*vdd} {1u+ramp} {vdd})
vsource  source 0  {level}
rsource  source pad  10k
iref     vdd ibias  10u
xdut     pad out vdd 0 ibias  delta_guard
xsample  out 0  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56
.ends rig

* ---------------------------------------------------------------- cases
xfast_low    rig  level=0.3  ramp=1u
xfast_high   rig  level=2.7  ramp=1u
xslow_low    rig  level=0.3  ramp=10u
xslow_high   rig  level=2.7  ramp=10u
xidle_low    rig  level=0.3  powered=1
xidle_high   rig  level=2.7  powered=1

* Gear integration, because the trapezoidal rule can leave a supply current
* that alternates by tens of microamperes from step to step after an edge.
.options method=gear

.control
save all
+ @r.xfast_low.xdut.xscr_down.ranode[i]   @r.xfast_low.xdut.xscr_down.rwell[i]
+ @r.xfast_high.xdut.xscr_down.ranode[i]  @r.xfast_high.xdut.xscr_down.rwell[i]
+ @r.xslow_low.xdut.xscr_down.ranode[i]   @r.xslow_low.xdut.xscr_down.rwell[i]
+ @r.xslow_high.xdut.xscr_down.ranode[i]  @r.xslow_high.xdut.xscr_down.rwell[i]
+ @r.xfast_low.xdut.xscr_up.ranode[i]     @r.xfast_low.xdut.xscr_up.rwell[i]
+ @r.xfast_high.xdut.xscr_up.ranode[i]    @r.xfast_high.xdut.xscr_up.rwell[i]
+ @r.xslow_low.xdut.xscr_up.ranode[i]     @r.xslow_low.xdut.xscr_up.rwell[i]
+ @r.xslow_high.xdut.xscr_up.ranode[i]    @r.xslow_high.xdut.xscr_up.rwell[i]
tran 10n 32u

* ---------------------------------------------------------------- settled output
let fast_low_error   = abs(v(xfast_low.out) - 0.3) * 1e3
let fast_high_error  = abs(v(xfast_high.out) - 2.7) * 1e3
let slow_low_error   = abs(v(xslow_low.out) - 0.3) * 1e3
let slow_high_error  = abs(v(xslow_high.out) - 2.7) * 1e3
meas tran fast_low_error_mv   find fast_low_error   at=22u
meas tran fast_high_error_mv  find fast_high_error  at=22u
meas tran slow_low_error_mv   find slow_low_error   at=31u
meas tran slow_high_error_mv  find slow_high_error  at=31u

* ---------------------------------------------------------------- SCR anode current
* The signed maximum is taken, so the well diodes that carry current from the
* pad while the supply is still below it do not count.
let fast_low_down   = (@r.xfast_low.xdut.xscr_down.ranode[i] + @r.xfast_low.xdut.xscr_down.rwell[i]) * 1e6
let fast_high_down  = (@r.xfast_high.xdut.xscr_down.ranode[i] + @r.xfast_high.xdut.xscr_down.rwell[i]) * 1e6
let slow_low_down   = (@r.xslow_low.xdut.xscr_down.ranode[i] + @r.xslow_low.xdut.xscr_down.rwell[i]) * 1e6
let slow_high_down  = (@r.xslow_high.xdut.xscr_down.ranode[i] + @r.xslow_high.xdut.xscr_down.rwell[i]) * 1e6
let fast_low_up     = (@r.xfast_low.xdut.xscr_up.ranode[i] + @r.xfast_low.xdut.xscr_up.rwell[i]) * 1e6
let fast_high_up    = (@r.xfast_high.xdut.xscr_up.ranode[i] + @r.xfast_high.xdut.xscr_up.rwell[i]) * 1e6
let slow_low_up     = (@r.xslow_low.xdut.xscr_up.ranode[i] + @r.xslow_low.xdut.xscr_up.rwell[i]) * 1e6
let slow_high_up    = (@r.xslow_high.xdut.xscr_up.ranode[i] + @r.xslow_high.xdut.xscr_up.rwell[i]) * 1e6
meas tran fast_low_down_ua   max fast_low_down   from=0 to=32u
meas tran fast_high_down_ua  max fast_high_down  from=0 to=32u
meas tran slow_low_down_ua   max slow_low_down   from=0 to=32u
meas tran slow_high_down_ua  max slow_high_down  from=0 to=32u
meas tran fast_low_up_ua     max fast_low_up     from=0 to=32u
meas tran fast_high_up_ua    max fast_high_up    from=0 to=32u
meas tran slow_low_up_ua     max slow_low_up     from=0 to=32u
meas tran slow_high_up_ua    max slow_high_up    from=0 to=32u

* ---------------------------------------------------------------- supply back to idle
let fast_low_idd   = abs(i(v.xfast_low.vsupply) - i(v.xidle_low.vsupply)) * 1e6
let fast_high_idd  = abs(i(v.xfast_high.vsupply) - i(v.xidle_high.vsupply)) * 1e6
let slow_low_idd   = abs(i(v.xslow_low.vsupply) - i(v.xidle_low.vsupply)) * 1e6
let slow_high_idd  = abs(i(v.xslow_high.vsupply) - i(v.xidle_high.vsupply)) * 1e6
meas tran fast_low_idd_ua   find fast_low_idd   at=22u
meas tran fast_high_idd_ua  find fast_high_idd  at=22u
meas tran slow_low_idd_ua   find slow_low_idd   at=31u
meas tran slow_high_idd_ua  find slow_high_idd  at=31u
.endc

.end

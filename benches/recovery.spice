recovery: pad current after 100 mA injection and after an SCR started on

* ----------------------------------------------------------------------------
* recovery.spice    injection recovery and SCR turn-off, powered
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- one chip
* Both the injection and the kicks end at 2.01 us, so every case is judged
* from 12.01 us to 32.01 us. A kick drives the npn base of its SCR from its
* cathode, while a pad current of the same length forward-biases that SCR.
* Without the pad current a cold SCR kicked from a 0.3 V pad carries only tens
* of microamperes, below its holding current, and is never on.
* Once the supply has stood for some tens of microseconds, the guard of scr_up
* holds both of its wells and no kick starts it. It can be on only after an
* event in the time after power-up while settled still trails VDD, so every
* case that starts scr_up powers the chip up (powerup=1: the supply stands at
* 0 V until 1 us and ramps to VDD in 100 ns) and kicks it at 1.9 us, while
* settled is still below the thresholds of both its inverses and the guard is
* off. Those cases are judged against an idle copy with the same supply ramp.
* The n+ source of the guard's p-well shunt lies in that p-well, so part of a
* kick leaves through its junction to the pad; with the pad pushed up for
* scr_down as well, 10 mA started scr_up to only 2.0 mA at ss_hot and -40 C,
* so the cases that start both kick scr_up with 20 mA.
.subckt rig params: level=0.3 inject=0 kick_down=0 kick_up=0 push=0 powerup=0
vsupply  vdd 0  pwl(0 {(1 - powerup) * vdd} 1u {(1 - powerup) * vdd} 1.1u {vdd})
vsource  source 0  {level}
rsource  source pad  10k
iref     vdd ibias  10u
xdut     pad out vdd 0 ibias  delta_guard
xsample  out 0  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56
iinject  0 pad  pulse(0 {inject} 1u 10n 10n 990n 1)
ikdown   0 xdut.xscr_down.pb  pulse(0 {kick_down} 1.9u 10n 10n 90n 1)
ikup     pad xdut.xscr_up.pb  pulse(0 {kick_up} 1.9u 10n 10n 90n 1)
ipush    0 pad  pulse(0 {push} 1.9u 10n 10n 90n 1)
.ends rig

* ---------------------------------------------------------------- cases
xpos_low      rig  level=0.3  inject=100m
xpos_high     rig  level=2.7  inject=100m
xneg_low      rig  level=0.3  inject=-100m
xneg_high     rig  level=2.7  inject=-100m
xon_down_low  rig  level=0.3  kick_down=5m  push=10m
xon_down_high rig  level=2.7  kick_down=5m  push=10m
xon_up_low    rig  level=0.3  kick_up=5m    push=-10m  powerup=1
xon_up_high   rig  level=2.7  kick_up=5m    push=-10m  powerup=1
xon_both_low  rig  level=0.3  kick_down=10m kick_up=20m  push=10m  powerup=1
xon_both_high rig  level=2.7  kick_down=10m kick_up=20m  push=10m  powerup=1
xidle_low     rig  level=0.3
xidle_high    rig  level=2.7
xidle_low_up  rig  level=0.3  powerup=1
xidle_high_up rig  level=2.7  powerup=1

* Gear integration, because the trapezoidal rule leaves a supply current that
* alternates by tens of microamperes from step to step after the kicks.
.options method=gear

.control
save all
+ @r.xon_down_low.xdut.xscr_down.ranode[i]   @r.xon_down_low.xdut.xscr_down.rwell[i]
+ @r.xon_down_high.xdut.xscr_down.ranode[i]  @r.xon_down_high.xdut.xscr_down.rwell[i]
+ @r.xon_both_low.xdut.xscr_down.ranode[i]   @r.xon_both_low.xdut.xscr_down.rwell[i]
+ @r.xon_both_high.xdut.xscr_down.ranode[i]  @r.xon_both_high.xdut.xscr_down.rwell[i]
+ @r.xon_up_low.xdut.xscr_up.ranode[i]       @r.xon_up_low.xdut.xscr_up.rwell[i]
+ @r.xon_up_high.xdut.xscr_up.ranode[i]      @r.xon_up_high.xdut.xscr_up.rwell[i]
+ @r.xon_both_low.xdut.xscr_up.ranode[i]     @r.xon_both_low.xdut.xscr_up.rwell[i]
+ @r.xon_both_high.xdut.xscr_up.ranode[i]    @r.xon_both_high.xdut.xscr_up.rwell[i]
tran 10n 33u

* ---------------------------------------------------------------- injection
let pos_low   = abs(i(v.xpos_low.vsource)) * 1e6
let pos_high  = abs(i(v.xpos_high.vsource)) * 1e6
let neg_low   = abs(i(v.xneg_low.vsource)) * 1e6
let neg_high  = abs(i(v.xneg_high.vsource)) * 1e6
meas tran pad_pos_low_ua   max pos_low   from=12.01u to=32.01u
meas tran pad_pos_high_ua  max pos_high  from=12.01u to=32.01u
meas tran pad_neg_low_ua   max neg_low   from=12.01u to=32.01u
meas tran pad_neg_high_ua  max neg_high  from=12.01u to=32.01u

* ---------------------------------------------------------------- SCR started on
let down_low   = abs(i(v.xon_down_low.vsource)) * 1e6
let down_high  = abs(i(v.xon_down_high.vsource)) * 1e6
let up_low     = abs(i(v.xon_up_low.vsource)) * 1e6
let up_high    = abs(i(v.xon_up_high.vsource)) * 1e6
let both_low   = abs(i(v.xon_both_low.vsource)) * 1e6
let both_high  = abs(i(v.xon_both_high.vsource)) * 1e6
meas tran on_down_low_ua   max down_low   from=12.01u to=32.01u
meas tran on_down_high_ua  max down_high  from=12.01u to=32.01u
meas tran on_up_low_ua     max up_low     from=12.01u to=32.01u
meas tran on_up_high_ua    max up_high    from=12.01u to=32.01u
meas tran on_both_low_ua   max both_low   from=12.01u to=32.01u
meas tran on_both_high_ua  max both_high  from=12.01u to=32.01u

* supply current above the idle copy at the same pad level
let down_low_idd   = abs(i(v.xon_down_low.vsupply) - i(v.xidle_low.vsupply)) * 1e6
let down_high_idd  = abs(i(v.xon_down_high.vsupply) - i(v.xidle_high.vsupply)) * 1e6
let up_low_idd     = abs(i(v.xon_up_low.vsupply) - i(v.xidle_low_up.vsupply)) * 1e6
let up_high_idd    = abs(i(v.xon_up_high.vsupply) - i(v.xidle_high_up.vsupply)) * 1e6
let both_low_idd   = abs(i(v.xon_both_low.vsupply) - i(v.xidle_low_up.vsupply)) * 1e6
let both_high_idd  = abs(i(v.xon_both_high.vsupply) - i(v.xidle_high_up.vsupply)) * 1e6
meas tran on_down_low_idd_ua   max down_low_idd   from=12.01u to=32.01u
meas tran on_down_high_idd_ua  max down_high_idd  from=12.01u to=32.01u
meas tran on_up_low_idd_ua     max up_low_idd     from=12.01u to=32.01u
meas tran on_up_high_idd_ua    max up_high_idd    from=12.01u to=32.01u
meas tran on_both_low_idd_ua   max both_low_idd   from=12.01u to=32.01u
meas tran on_both_high_idd_ua  max both_high_idd  from=12.01u to=32.01u

* anode current of each SCR that was started, during and after its kick
let down_low_scr     = (@r.xon_down_low.xdut.xscr_down.ranode[i] + @r.xon_down_low.xdut.xscr_down.rwell[i]) * 1e3
let down_high_scr    = (@r.xon_down_high.xdut.xscr_down.ranode[i] + @r.xon_down_high.xdut.xscr_down.rwell[i]) * 1e3
let up_low_scr       = (@r.xon_up_low.xdut.xscr_up.ranode[i] + @r.xon_up_low.xdut.xscr_up.rwell[i]) * 1e3
let up_high_scr      = (@r.xon_up_high.xdut.xscr_up.ranode[i] + @r.xon_up_high.xdut.xscr_up.rwell[i]) * 1e3
let both_low_down    = (@r.xon_both_low.xdut.xscr_down.ranode[i] + @r.xon_both_low.xdut.xscr_down.rwell[i]) * 1e3
let both_high_down   = (@r.xon_both_high.xdut.xscr_down.ranode[i] + @r.xon_both_high.xdut.xscr_down.rwell[i]) * 1e3
let both_low_up      = (@r.xon_both_low.xdut.xscr_up.ranode[i] + @r.xon_both_low.xdut.xscr_up.rwell[i]) * 1e3
let both_high_up     = (@r.xon_both_high.xdut.xscr_up.ranode[i] + @r.xon_both_high.xdut.xscr_up.rwell[i]) * 1e3
meas tran on_down_low_peak_ma       max down_low_scr    from=1.9u to=12.01u
meas tran on_down_high_peak_ma      max down_high_scr   from=1.9u to=12.01u
meas tran on_up_low_peak_ma         max up_low_scr      from=1.9u to=12.01u
meas tran on_up_high_peak_ma        max up_high_scr     from=1.9u to=12.01u
meas tran on_both_low_down_peak_ma  max both_low_down   from=1.9u to=12.01u
meas tran on_both_high_down_peak_ma max both_high_down  from=1.9u to=12.01u
meas tran on_both_low_up_peak_ma    max both_low_up     from=1.9u to=12.01u
meas tran on_both_high_up_peak_ma   max both_high_up    from=1.9u to=12.01u
.endc

.end

pad edge: one source edge into the pad, powered, and whether an SCR fires and turns off

* ----------------------------------------------------------------------------
* pad_edge.spice    pad source edge against both SCRs, powered
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- edge
* amplitude  final level of the pad source, V (above the range for scr_down,
*            below VSS for scr_up, which then sees VDD minus the pad)
* rise       time of the edge, and of the return, s
* rsource    source resistance, ohm
* rail       0: the edge of amplitude from 1.5 V; 1: a fall from VDD to 0 V;
*            2: a rise from 0 V to VDD (amplitude is then not used)
* With rail=0 the source sits at 1.5 V until 1 us, makes its edge, holds the
* amplitude for 2 us and returns in the same time to the worst level of the
* input range for turn-off: 2.7 V after a positive edge (scr_down sees the
* most) and 0.3 V after a negative one (scr_up sees VDD - 0.3 V). A rail edge
* starts on one rail, holds the other for 2 us and returns to the first, as a
* pad driven from 0 V to VDD and back does. The run goes on 11 us more.
.param amplitude=12 rise=1n rsource=50 rail=0
.param t_edge=1u hold=2u
.param start={rail == 1 ? vdd : (rail == 2 ? 0 : 1.5)}
.param level={amplitude * (rail == 0) + vdd * (rail == 2)}
.param back={rail == 1 ? vdd : (rail == 2 ? 0 : (amplitude > 1.5 ? 2.7 : 0.3))}
.param t_back={t_edge + rise + hold}
.param t_off={t_back + rise + 10u}
.param t_stop={t_off + 1u}
.param t_max={min(1n, rise / 10)}
.csparam t_edge={t_edge}
.csparam t_back={t_back}
.csparam t_off={t_off}
.csparam t_stop={t_stop}
.csparam t_max={t_max}

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- source
vsrc     src    0      pwl(0 {start} {t_edge} {start} {t_edge + rise} {level}
+                          {t_back} {level} {t_back + rise} {back} {t_stop} {back})
rsrc     src    pad    {rsource}

* ---------------------------------------------------------------- device
xdut     pad out vdd 0 ibias  delta_guard
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

* Gear integration, because the trapezoidal rule rings on the SCR and diode
* currents after a fast edge, as in recovery and power_up.
.options method=gear

.control
* Source stepping ramps supply and pad source together from zero, as at
* power-up, so the operating point keeps both SCRs blocking. With the pad held
* at 1.5 V a direct Newton start can land on a latched scr_up, which holds at
* VDD - 1.5 V. The current before the edge is printed to show that it did not.
option noopiter gminsteps=0

* The step is held to a tenth of the edge, and to 1 ns at most, for the whole
* run. A fast edge fires an SCR through the charge of its blocking junction,
* and near that threshold coarser steps decide it wrongly either way. At
* ff_hot, through 50 ohm, "tran 1n ... 10n" latched scr_up on a -30 V, 1 ns
* edge, and "tran 10p ... 10n" left it off on a -40 V one; runs with 2 ps steps
* say no and yes, as a tenth of the edge does. The diodes that carried the
* current of a held edge recover within nanoseconds of the return whatever its
* length: with 10 ns steps a -50 V, 100 ns edge latched scr_up at the return,
* which 1 ns and 100 ps steps do not. A 1 ns edge takes about 40 s.
save v(src) v(pad) v(vdd)
+ @r.xdut.xscr_down.ranode[i]  @r.xdut.xscr_down.rwell[i]
+ @r.xdut.xscr_up.ranode[i]    @r.xdut.xscr_up.rwell[i]
tran $&t_max $&t_stop 0 $&t_max

* ---------------------------------------------------------------- SCR current
* The anode current of an SCR is that of its p+ anode strip and of its n-well
* shunt, both taken from the anode terminal (the pad for scr_down, VDD for
* scr_up). Its signed maximum is taken, so the forward well diodes, which carry
* current the other way when the pad leaves the rails, do not count.
let down_ma = (@r.xdut.xscr_down.ranode[i] + @r.xdut.xscr_down.rwell[i]) * 1e3
let up_ma   = (@r.xdut.xscr_up.ranode[i] + @r.xdut.xscr_up.rwell[i]) * 1e3
let down_ua = abs(down_ma) * 1e3
let up_ua   = abs(up_ma) * 1e3
let down_v  = v(pad)
let up_v    = v(vdd) - v(pad)
let down_on = down_ma gt 1
let up_on   = up_ma gt 1
let down_snapped = (down_ma gt 1) and (down_v lt 7)
let up_snapped   = (up_ma gt 1) and (up_v lt 7)
let t_before = t_edge - 10n

let scr_down_before_ua = -1
let scr_up_before_ua   = -1
let scr_down_peak_ma   = -1e30
let scr_up_peak_ma     = -1e30
let scr_down_above_s   = -1
let scr_up_above_s     = -1
let scr_down_snapped_s = -1
let scr_up_snapped_s   = -1
let scr_down_held_ma   = -1e30
let scr_up_held_ma     = -1e30
let scr_down_after_ua  = -1
let scr_up_after_ua    = -1
let pad_max_v          = -1e30
let pad_min_v          = 1e30
let source_back_v      = -1e30
meas tran scr_down_before_ua  max down_ua   from=0.5u to=$&t_before
meas tran scr_up_before_ua    max up_ua     from=0.5u to=$&t_before
meas tran scr_down_peak_ma    max down_ma   from=$&t_edge to=$&t_stop
meas tran scr_up_peak_ma      max up_ma     from=$&t_edge to=$&t_stop
meas tran scr_down_above_s    integ down_on from=$&t_edge to=$&t_stop
meas tran scr_up_above_s      integ up_on   from=$&t_edge to=$&t_stop
meas tran scr_down_snapped_s  integ down_snapped from=$&t_edge to=$&t_stop
meas tran scr_up_snapped_s    integ up_snapped   from=$&t_edge to=$&t_stop
meas tran scr_down_held_ma    find down_ma  at=$&t_back
meas tran scr_up_held_ma      find up_ma    at=$&t_back
meas tran scr_down_after_ua   find down_ua  at=$&t_off
meas tran scr_up_after_ua     find up_ua    at=$&t_off
meas tran pad_max_v           max v(pad)    from=$&t_edge to=$&t_stop
meas tran pad_min_v           min v(pad)    from=$&t_edge to=$&t_stop
meas tran source_back_v       find v(src)   at=$&t_off

* ---------------------------------------------------------------- verdicts
* An SCR has fired when its anode current stays above 1 mA, near its holding
* current (0.7 to 1.8 mA), with its anode-to-cathode voltage below 7 V, under
* its 10.8 V trigger and over its on-voltage at 1.2 A, for 20 ns or more in
* all. A peak above 1 mA alone is no firing: the junction charge of a 1 ns
* edge, the stored charge of scr_up's blocking junction when a pad held above
* VDD returns, and the collapse of the pad when scr_down fires give anode
* pulses of 2.5 to 117 mA that are over within 10 ns, while a fired SCR
* conducts as long as the source feeds it above its holding current. Nor is 1 mA at the trigger voltage: a pad held near 10.9 V
* by scr_up's forward diode keeps scr_down in breakdown at about 1 mA without
* snapping back. The peak, the time above 1 mA and the time above 1 mA below
* 7 V are printed, so each reading can be taken. An SCR has turned off when its
* current 10 us after the source returned is below 1 uA. The verdicts are
* printed only when every measurement above succeeded.
if scr_down_before_ua ge 0 and scr_up_before_ua ge 0 and scr_down_after_ua ge 0 and scr_up_after_ua ge 0 and scr_down_above_s ge 0 and scr_up_above_s ge 0 and scr_down_snapped_s ge 0 and scr_up_snapped_s ge 0 and scr_down_peak_ma gt -1e29 and scr_up_peak_ma gt -1e29 and scr_down_held_ma gt -1e29 and scr_up_held_ma gt -1e29 and pad_max_v gt -1e29 and pad_min_v lt 1e29 and source_back_v gt -1e29
  let scr_down_above_1ma_ns = scr_down_above_s * 1e9
  let scr_up_above_1ma_ns   = scr_up_above_s * 1e9
  let scr_down_snapped_ns = scr_down_snapped_s * 1e9
  let scr_up_snapped_ns   = scr_up_snapped_s * 1e9
  let scr_down_fired = scr_down_snapped_ns ge 20
  let scr_up_fired   = scr_up_snapped_ns ge 20
  let scr_down_off   = scr_down_after_ua lt 1
  let scr_up_off     = scr_up_after_ua lt 1
  echo "scr_down_above_1ma_ns = $&scr_down_above_1ma_ns"
  echo "scr_up_above_1ma_ns = $&scr_up_above_1ma_ns"
  echo "scr_down_snapped_ns = $&scr_down_snapped_ns"
  echo "scr_up_snapped_ns = $&scr_up_snapped_ns"
  echo "scr_down_fired = $&scr_down_fired"
  echo "scr_up_fired = $&scr_up_fired"
  echo "scr_down_off = $&scr_down_off"
  echo "scr_up_off = $&scr_up_off"
else
  echo "pad_edge: measurement failed"
end
.endc
.end

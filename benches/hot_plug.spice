hot_plug: powered pad driven from 0 V to the supply and back through a source resistance

* ----------------------------------------------------------------------------
* hot_plug.spice    powered pad edges against both SCRs
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- one chip
* The chip idles with its pad source at 0 V. The source rises to the supply
* at 2 us, holds it for 2 us, falls back to 0 V and holds that. The idle copy
* keeps its source at 0 V (edge=0).
.subckt rig params: ohms=50 rise=1n fall=1n edge=1
vsupply  vdd 0  {vdd}
iref     vdd ibias  10u
vsource  source 0  pwl(0 0 2u 0 {2u + rise} {edge * vdd} {4u + rise} {edge * vdd}
+                      {4u + rise + fall} 0)
rsource  source pad  {ohms}
xdut     pad out vdd 0 ibias  delta_guard
xsample  out 0  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56
.ends rig

* ---------------------------------------------------------------- cases
xr50            rig  ohms=50   rise=1n    fall=1n
xr200           rig  ohms=200  rise=1n    fall=1n
xr1k            rig  ohms=1k   rise=1n    fall=1n
xr50_fast       rig  ohms=50   rise=0.1n  fall=0.1n
xr50_fast_fall  rig  ohms=50   rise=10n   fall=0.1n
xidle           rig  edge=0

* ---------------------------------------------------------------- time step
* Breakpoints every 10 ps for 40 ns from each edge. Whether a fast edge fires
* an SCR through the charge of its junctions turns on the step there.
vpace_rise  pace_rise 0  pulse(0 1 2u 1p 1p 9p 20p 2000)
vpace_fall  pace_fall 0  pulse(0 1 4u 1p 1p 9p 20p 2000)
rpace_rise  pace_rise 0  1k
rpace_fall  pace_fall 0  1k

* Gear integration, because the trapezoidal rule rings on the SCR and diode
* currents after a fast edge, as in recovery and power_up.
.options method=gear

.control
* Source stepping ramps supply and pad source together from zero, so that the
* operating point finds both SCRs blocking, with settled at the supply. Where
* it does not converge, ngspice starts from a transient (signoff notes it); an
* SCR on before the edges would show in the peak and time above 1 mA, which
* are read from 1 us on.
option noopiter gminsteps=0

save i(v.xidle.vsupply) i(v.xidle.vsource)
+ @n.xidle.xdut.xscr_down.ncore[i_anode]  @n.xidle.xdut.xscr_down.ncore[i_cathode]
+ @n.xidle.xdut.xscr_up.ncore[i_anode]    @n.xidle.xdut.xscr_up.ncore[i_cathode]
foreach case r50 r200 r1k r50_fast r50_fast_fall
  save i(v.x{$case}.vsupply) i(v.x{$case}.vsource)
  save @n.x{$case}.xdut.xscr_down.ncore[i_anode]  @n.x{$case}.xdut.xscr_down.ncore[i_cathode]
  save @n.x{$case}.xdut.xscr_up.ncore[i_anode]    @n.x{$case}.xdut.xscr_up.ncore[i_cathode]
end

tran 1n 14.1u 0 1n

* ---------------------------------------------------------------- by case
* Core current is the larger emitter injection of the pnpn core, anode side or
* cathode side. The terminal current would count the displacement current of
* the junctions, and the npn can hold on the cathode side alone. A fired SCR
* carries more than 1 mA for 20 ns or more. The end figures are taken 10 us
* after the last edge, against the idle copy.
let t_end_r50           = 2u + 1n + 2u + 1n + 10u
let t_end_r200          = 2u + 1n + 2u + 1n + 10u
let t_end_r1k           = 2u + 1n + 2u + 1n + 10u
let t_end_r50_fast      = 2u + 0.1n + 2u + 0.1n + 10u
let t_end_r50_fast_fall = 2u + 10n + 2u + 0.1n + 10u
set failed = 0
foreach case r50 r200 r1k r50_fast r50_fast_fall
  let t_end = t_end_{$case}

  foreach scr down up
    let anode   = @n.x{$case}.xdut.xscr_{$scr}.ncore[i_anode]
    let cathode = @n.x{$case}.xdut.xscr_{$scr}.ncore[i_cathode]
    let core_ma = 1e3 * ((anode gt cathode) * anode + (anode le cathode) * cathode)
    let core_on = core_ma gt 1
    let peak = -1e30
    let above = -1
    let held = -1e30
    meas tran peak  max core_ma  from=1u to=$&t_end
    meas tran above integ core_on from=1u to=$&t_end
    meas tran held  find core_ma at=$&t_end
    if peak le -1e29 or above lt 0 or held le -1e29
      echo "hot_plug: {$case} scr_{$scr} measurement failed"
      set failed = 1
    else
      let above_ns = above * 1e9
      let end_ua = held * 1e3
      echo "{$case}_{$scr}_peak_ma = $&peak"
      echo "{$case}_{$scr}_above_ns = $&above_ns"
      echo "{$case}_{$scr}_end_ua = $&end_ua"
    end
  end

  let pad_excess = 1e6 * abs(i(v.x{$case}.vsource) - i(v.xidle.vsource))
  let idd_excess = 1e6 * abs(i(v.x{$case}.vsupply) - i(v.xidle.vsupply))
  let pad_ua = -1
  let idd_ua = -1
  meas tran pad_ua find pad_excess at=$&t_end
  meas tran idd_ua find idd_excess at=$&t_end
  if pad_ua lt 0 or idd_ua lt 0
    echo "hot_plug: {$case} end current measurement failed"
    set failed = 1
  else
    echo "{$case}_pad_ua = $&pad_ua"
    echo "{$case}_idd_ua = $&idd_ua"
  end
end
if $failed = 1
  quit 1
end
.endc

.end

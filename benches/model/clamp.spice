clamp diodes on forced currents beyond the rails

* ----------------------------------------------------------------------------
* clamp.spice    secondary clamp and SCR diodes, forward
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- secondary clamp
* Current into the pad of the core alone; IN_INT is read behind R_ser, which
* the drop across it gives at DC.
icore    0      pad    0
xcore    pad out out vbp vdd 0  input_core
xbias    ibias vbp vdd 0        bias_mirror

* ---------------------------------------------------------------- SCR diodes
* scr_down alone with its rail at ground. scr_up sits on VDD with its guard
* driven by supply_sense, as in the powered chip: the n-well shunt then
* bypasses the 500 ohm well resistor, which moves the curve by 16 mV at 40 uA
* (tt) against a bare scr_up with VDD at ground.
idown    down   0      0
xdown    down   0      scr_down
iup      0      up     0
xup      vdd    up 0 settled_b unsettled  scr_up
xsense   vdd    0  settled settled_b unsettled  supply_sense

.control
* 5 points a decade
let decades = 5

* D_up above VDD, D_dn below VSS, 0.1 uA to 100 uA
let index = 0
while index <= 3 * decades
  let level = 1e-7 * 10^(index / decades)
  let opposite = -level
  alter icore dc = $&level
  op
  let above_v = v(xcore.in_int) - v(vdd)
  let drop_v = v(pad) - v(xcore.in_int)
  echo "clamp_above $&level $&above_v $&drop_v" >> clamp_points.txt
  alter icore dc = $&opposite
  op
  let below_v = -v(xcore.in_int)
  echo "clamp_below $&level $&below_v" >> clamp_points.txt
  let index = index + 1
end

* SCR diodes, 1 uA to 100 mA
* Each op starts a new plot, so every figure is written before the next one.
alter icore dc = 0
let index = 0
while index <= 5 * decades
  let level = 1e-6 * 10^(index / decades)
  alter idown dc = $&level
  alter iup dc = $&level
  op
  let vss_v = -v(down)
  let vdd_v = v(up) - v(vdd)
  echo "scr_point $&level $&vss_v $&vdd_v" >> clamp_points.txt
  let index = index + 1
end
.endc
.end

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
* lone devices with their rails at ground
idown    down   0      0
xdown    down   0      scr_down
iup      0      up     0
xup      0      up 0 0 0 scr_up

.control
compose currents values 1e-6 1e-5 1e-1
let count = length(currents)

* D_up above VDD, D_dn below VSS, only the two low currents
let index = 0
while index < 2
  let level = currents[index]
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

* SCR diodes, to 0.1 A
* Each op starts a new plot, so every figure is written before the next one.
let index = 0
while index < count
  let level = currents[index]
  alter idown dc = $&level
  alter iup dc = $&level
  op
  let vss_v = -v(down)
  let vdd_v = v(up)
  echo "scr_point $&level $&vss_v $&vdd_v" >> clamp_points.txt
  let index = index + 1
end
.endc
.end

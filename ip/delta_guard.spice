* ----------------------------------------------------------------------------
* delta_guard.spice    protected sense input, top level
* ----------------------------------------------------------------------------

.subckt delta_guard pad out vdd vss ibias

* pad ring
xscr_down  pad vss      scr_down
xscr_up    vdd pad vss  scr_up

* drawn core, loop closed here
xcore      pad out out vbp vdd vss  input_core

* bias
xbias      ibias vbp vdd vss  bias_mirror

.ends delta_guard

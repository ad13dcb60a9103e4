* ----------------------------------------------------------------------------
* delta_guard.spice    protected sense input, top level
* ----------------------------------------------------------------------------

.subckt delta_guard pad out vdd vss ibias

* pad ring
xscr_down  pad vss      scr_down
xscr_up    vdd pad vss settled_b unsettled  scr_up

* drawn core, loop closed here
xcore      pad out out vbp vdd vss  input_core

* supply state
xsense     vdd vss settled settled_b unsettled  supply_sense

* bias
xbias      ibias vbp vdd vss  bias_mirror

.ends delta_guard

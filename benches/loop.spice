loop gain of the follower, Tian probe between out and fb

* ----------------------------------------------------------------------------
* loop.spice    follower loop gain with a Tian probe
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u

* ---------------------------------------------------------------- source
vsrc     src    0      1.5
rsrc     src    pad    10k

* ---------------------------------------------------------------- blocks, wired as delta_guard
* delta_guard joins fb to out inside, so its blocks are placed here one by one.
xscr_down  pad 0                 scr_down
xscr_up    vdd pad 0 settled_b unsettled  scr_up
xsense     vdd 0 settled settled_b unsettled  supply_sense
xcore      pad out fb vbp vdd 0  input_core
xbias      ibias vbp vdd 0       bias_mirror

* ---------------------------------------------------------------- probe
* Run 1 injects the voltage and run 2 the current, the other source held at zero.
vprobe   fb     out    dc 0 ac 1
iprobe   0      out    dc 0 ac 0

* ---------------------------------------------------------------- load
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
wrdata loop_voltage.txt v(out) v(fb) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
wrdata loop_current.txt v(out) v(fb) i(vprobe)
.endc
.end

known answer for the pad capacitance, 1.00 pF kit MIM

* ----------------------------------------------------------------------------
* pad_cap_mim.spice    known answer for the pad capacitance
* ----------------------------------------------------------------------------

@KIT@

* The MIM model reads process_mc_factor, which this kit header leaves out.
.param process_mc_factor=0

* (22.21 + 0.15)^2 um2 at 2 fF/um2
vpad     pad    0      dc 1.5 ac 1
xcap     pad    0      sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
wrdata pad_cap.txt i(vpad)
.endc
.end

* ----------------------------------------------------------------------------
* cells.spice    small hierarchy for the oxide measurement tests
* ----------------------------------------------------------------------------

.subckt delta_guard pad out vdd vss ibias
xscr_down  pad vss  scr_down
xcore      pad out out vbp vdd vss  input_core
xbias      ibias vbp vdd vss  bias_mirror
.ends delta_guard

.subckt input_core pad out fb vbp vdd vss
xrser  pad in_int vss  sky130_fd_pr__res_high_po w=0.35 l=40
xamp   in_int fb out vbp vdd vss  follower
.ends input_core

.subckt follower inp inn out vbp vdd vss
* pair
xm1  d1 inp tail tail  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2  d2 inn tail tail  sky130_fd_pr__pfet_g5v0d10v5 w = 10 l = 10 $ spaced parameters
* load and output
xm3  d1 d1 vss vss     sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
xm4  out d2 vss vss    sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
xm5  tail vbp vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
xcc  d2 out            sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends follower

.subckt bias_mirror ibias vbp vdd vss
xm1  ibias ibias vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xm2  vbp ibias vss vss    sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xm3  vbp vbp vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
.ends bias_mirror

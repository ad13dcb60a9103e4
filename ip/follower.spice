* ----------------------------------------------------------------------------
* follower.spice    two-stage Miller follower with PMOS input
* ----------------------------------------------------------------------------
* Diffusions are taken as 0.5 um long: ad = as = 0.5 W, pd = ps = 2 (W + 0.5).

.subckt follower inp inn out vbp vdd vss

* tail
* 4 units of the bias diode for 40 uA, Vdsat near 0.25 V for 0.5 V of headroom at ss_cold
xtail    tail vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=48  l=2
+        ad=24   as=24   pd=97   ps=97

* input pair, own well on the tail
* 100 um2 a device for offset, W/L of 100 for gm near 0.34 mS at 20 uA
xin_p    n1   inp  tail tail sky130_fd_pr__pfet_g5v0d10v5  w=100 l=1
+        ad=50   as=50   pd=201  ps=201
xin_n    nmir inn  tail tail sky130_fd_pr__pfet_g5v0d10v5  w=100 l=1
+        ad=50   as=50   pd=201  ps=201

* mirror load
* 60 um2 a device for offset
xmir_d   nmir nmir vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=40  l=1.5
+        ad=20   as=20   pd=81   ps=81
xmir_o   n1   nmir vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=40  l=1.5
+        ad=20   as=20   pd=81   ps=81

* second stage
* W/L is 7.5 times the mirror's, so 150 uA sits at the mirror's Vgs with no systematic offset
xdrive   out  n1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=300 l=1.5
+        ad=150  as=150  pd=601  ps=601
* 15 units of the bias diode for 150 uA
xload    out  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=180 l=2
+        ad=90   as=90   pd=361  ps=361

* Miller compensation
* Cc of 4.8 pF sets 9 MHz with the pair's gm. Rz of 1.8 kohm, near 4/gm2, puts the
* zero in the left half-plane close to the output pole.
xcc      n1   nz   sky130_fd_pr__cap_mim_m3_1  w=49 l=49
xrz      nz   out  vss  sky130_fd_pr__res_high_po  w=1.41 l=7

.ends follower

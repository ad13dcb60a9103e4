* ----------------------------------------------------------------------------
* bias_mirror.spice    reference mirror and vbp for the follower
* ----------------------------------------------------------------------------
* Diffusions are taken as 0.5 um long: ad = as = 0.5 W, pd = ps = 2 (W + 0.5).

.subckt bias_mirror ibias vbp vdd vss

* reference and copy, 10 uA each
* L of 2 um for matching and output resistance
xref     ibias ibias vss vss  sky130_fd_pr__nfet_g5v0d10v5  w=20 l=2
+        ad=10   as=10   pd=41   ps=41
xcopy    vbp   ibias vss vss  sky130_fd_pr__nfet_g5v0d10v5  w=20 l=2
+        ad=10   as=10   pd=41   ps=41

* PMOS diode
* one unit of the follower's tail and load, Vdsat near 0.25 V
xdiode   vbp   vbp   vdd vdd  sky130_fd_pr__pfet_g5v0d10v5  w=12 l=2
+        ad=6    as=6    pd=25   ps=25

.ends bias_mirror

* ----------------------------------------------------------------------------
* supply_sense.spice    lagging copy of the supply and two inverses of it
* ----------------------------------------------------------------------------
* Diffusions are taken as 0.5 um long: ad = as = 0.5 W, pd = ps = 2 (W + 0.5).
*
* settled   trails VDD by R x C, about 2 Mohm x 2.5 pF = 5 us.
* settled_b low once settled has passed about 70 % of VDD. It turns on the
*           powered guard of scr_up.
* unsettled high until settled has passed about a quarter of VDD. It holds the
*           guard's gate node on the pad while the chip is unpowered.
* The two thresholds are far apart, so the guard's pull-down lets go long
* before its pull-up takes hold and no current crosses from VDD to the pad
* while settled rises after power-up.

.subckt supply_sense vdd vss settled settled_b unsettled

* lag
* A discharge or a supply ramp leaves settled near VSS, and a supply held for
* some tens of microseconds brings it to VDD.
xrlag    vdd      settled  vss  sky130_fd_pr__res_high_po  w=0.35 l=2200
xclag    settled  vss      sky130_fd_pr__cap_mim_m3_1  w=35 l=35

* late inverse, threshold high
* A PMOS of 20 squares against an NMOS of 1/4 square puts the threshold near
* 3.9 V at 5.5 V. The wide PMOS keeps settled_b within 0.23 V of VDD while the
* anode of an unpowered chip ramps at 1.2 V/ns, and the long NMOS keeps the
* crossing current small while settled passes the threshold.
xinv_p   settled_b settled vdd vdd  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=0.5
+        ad=5    as=5    pd=21   ps=21
xinv_n   settled_b settled vss vss  sky130_fd_pr__nfet_g5v0d10v5  w=1 l=4
+        ad=0.5  as=0.5  pd=3    ps=3

* early inverse, threshold low
* An NMOS of 4 squares against a PMOS of 1/2 square puts the threshold near
* 1.4 V at 5.5 V. It drives only the 2 x 2 um gate of the guard's pull-down.
xearly_p unsettled settled vdd vdd  sky130_fd_pr__pfet_g5v0d10v5  w=1 l=2
+        ad=0.5  as=0.5  pd=3    ps=3
xearly_n unsettled settled vss vss  sky130_fd_pr__nfet_g5v0d10v5  w=2 l=0.5
+        ad=1    as=1    pd=5    ps=5

.ends supply_sense

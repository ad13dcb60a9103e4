hbm_pd: +2 kV human-body model from the pad to a grounded VDD

* ----------------------------------------------------------------------------
* hbm_pd.spice    HBM discharge, positive, pad to VDD
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- chip, unpowered
xdut     pad out vdd vss ibias  delta_guard
vground  vdd 0  0
cdecap   vdd vss  1n
iref     vdd ibias  0
xsample  out vss  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

* ---------------------------------------------------------------- HBM source
* The 100 pF starts charged by .ic, and a series source bucks its charge until
* it falls to zero in 100 ps, which closes the discharge. A switch would leak
* enough in the operating point to lift the unpowered chip by several volts.
chbm     hbm 0  100p
vbuck    hbm_on hbm  pwl(0 -2000 100p 0)
rhbm     hbm_on hbm_l  1.5k
lhbm     hbm_l pad  7.5u
.ic      v(hbm)=2000

* ---------------------------------------------------------------- time step
* Edges every 50 ps hold the step there for the first 20 ns. The step stays at
* 100 ps after that, because VSS or VDD floats on the 1 nF and longer steps
* let it drift by volts over the 5 us.
vpace    pace 0  pulse(0 1 0 1p 1p 49p 100p 200)
rpace    pace 0  1k

* Gear integration, because the trapezoidal rule rings on the floating rail: the
* anode diode current of scr_down changes sign every step after 1.5 us.
.options method=gear

.control
tran 0.1n 5u
set filetype=binary
write hbm.raw
.endc

.end

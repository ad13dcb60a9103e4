hbm_ps: +2 kV human-body model from the pad to a grounded VSS

* ----------------------------------------------------------------------------
* hbm_ps.spice    HBM discharge, positive, pad to VSS
* ----------------------------------------------------------------------------

.include ip/delta_guard.spice

* ---------------------------------------------------------------- chip, unpowered
xdut     pad out vdd vss ibias  delta_guard
vground  vss 0  0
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
* ---------------------------------------------------------------- saved vectors
* Every node is kept, because the post script reads the terminals of every
* transistor from hbm.raw.
save all
save @r.xdut.xcore.xrser1.x0.rhead[i]
save @c.xdut.xcore.xrser1.x0.xc0.c0[i]
save @r.xdut.xcore.xrser8.x0.rbody[i]
save @c.xdut.xcore.xrser8.x0.xc1.c0[i]
save @d.xdut.xcore.xd_up.dsky130_fd_pr__diode_pd2nw_11v0[id]
save @d.xdut.xcore.xd_dn.dsky130_fd_pr__diode_pw2nd_11v0[id]
save @c.xdut.xcore.xc_f.c1[i]

tran 0.1n 5u

* ---------------------------------------------------------------- core path currents
* The pad end of R_ser carries the head resistor of its first strip and the
* half of the strip's substrate capacitance that the kit places there (1.8 fF
* at tt). When an SCR snaps back, that capacitance carries most of the peak.
* The in_int end takes the body current less the other half of it.
* A kit diode's id includes its junction charge current.
let rser_ma = 1e3 * abs(@r.xdut.xcore.xrser1.x0.rhead[i] + @c.xdut.xcore.xrser1.x0.xc0.c0[i])
let rser_resistive_ma = 1e3 * abs(@r.xdut.xcore.xrser1.x0.rhead[i])
let rser_int_ma = 1e3 * abs(@r.xdut.xcore.xrser8.x0.rbody[i] - @c.xdut.xcore.xrser8.x0.xc1.c0[i])
let d_up_ma = 1e3 * abs(@d.xdut.xcore.xd_up.dsky130_fd_pr__diode_pd2nw_11v0[id])
let d_dn_ma = 1e3 * abs(@d.xdut.xcore.xd_dn.dsky130_fd_pr__diode_pw2nd_11v0[id])
let c_f_ma  = 1e3 * abs(@c.xdut.xcore.xc_f.c1[i])

let rser_peak_ma = -1
let rser_resistive_peak_ma = -1
let rser_int_peak_ma = -1
let d_up_peak_ma = -1
let d_dn_peak_ma = -1
let c_f_peak_ma  = -1
meas tran rser_peak_ma  max rser_ma
meas tran rser_resistive_peak_ma  max rser_resistive_ma
meas tran rser_int_peak_ma  max rser_int_ma
meas tran d_up_peak_ma  max d_up_ma
meas tran d_dn_peak_ma  max d_dn_ma
meas tran c_f_peak_ma   max c_f_ma

* A probe that was not saved reads as one number, the device's last value, and
* a peak of zero or less is a measurement that failed. Either stops the run
* with an error and leaves no hbm.raw.
let samples = length(time)
if length(rser_ma) ne samples or length(rser_resistive_ma) ne samples or length(rser_int_ma) ne samples or length(d_up_ma) ne samples or length(d_dn_ma) ne samples or length(c_f_ma) ne samples
  echo "hbm_ps: a core path probe was not saved"
  quit 1
end
if rser_peak_ma le 0 or rser_resistive_peak_ma le 0 or rser_int_peak_ma le 0 or d_up_peak_ma le 0 or d_dn_peak_ma le 0 or c_f_peak_ma le 0
  echo "hbm_ps: core path measurement failed"
  quit 1
end

* ---------------------------------------------------------------- raw file
* The probes are dropped again to keep hbm.raw at its former size.
unlet samples rser_ma rser_resistive_ma rser_resistive_peak_ma rser_int_ma rser_int_peak_ma d_up_ma d_dn_ma c_f_ma rser_peak_ma d_up_peak_ma d_dn_peak_ma c_f_peak_ma
unlet @r.xdut.xcore.xrser1.x0.rhead[i] @c.xdut.xcore.xrser1.x0.xc0.c0[i]
unlet @r.xdut.xcore.xrser8.x0.rbody[i] @c.xdut.xcore.xrser8.x0.xc1.c0[i] @c.xdut.xcore.xc_f.c1[i]
unlet @d.xdut.xcore.xd_up.dsky130_fd_pr__diode_pd2nw_11v0[id] @d.xdut.xcore.xd_dn.dsky130_fd_pr__diode_pw2nd_11v0[id]
set filetype=binary
write hbm.raw
.endc

.end

known answer for the THD measurement, linear kit RC

* ----------------------------------------------------------------------------
* thd_rc.spice    known answer for the THD measurement
* ----------------------------------------------------------------------------

@KIT@

* The res_high_po and MIM models read process_mc_factor, which this kit header leaves out.
.param process_mc_factor=0

* same source, time step and tolerances as the thd bench
vsrc     src    0      sin(1.5 1.2 10k)
rsrc     src    pad    10k
xres     pad    node   0  sky130_fd_pr__res_high_po  w=1.41 l=172
xcap     node   0      sky130_fd_pr__cap_mim_m3_1  w=11 l=11

.control
option reltol=1e-6 vntol=1e-9
set nfreqs=11
tran 10n 400u 0 20n
fourier 10k v(node) > fourier.txt
.endc
.end

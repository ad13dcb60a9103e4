ramp table written by ngspice

* ----------------------------------------------------------------------------
* ramp_wrdata.sp    wrdata table of a known RC lag for the ramp reader
* ----------------------------------------------------------------------------

* 1 V/ms into 1 kohm and 100 nF, so out trails src by 0.1 V once settled
vsrc  src 0  pwl(0 0 1m 1)
r1    src out  1k
c1    out 0  100n

.control
save v(src) v(out)
tran 1u 1m 0 1u
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(src) v(out)
.endc
.end

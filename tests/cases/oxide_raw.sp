oxide raw file written by ngspice

* ----------------------------------------------------------------------------
* oxide_raw.sp    raw files of a known divider for the reader
* ----------------------------------------------------------------------------

.subckt half a b
r1 a n 1k
r2 n b 1k
.ends

v1    in 0 pwl(0 0 1n 2)
xdut  in 0 half

.control
tran 0.1n 1n
set filetype=ascii
write ascii.raw v(in) v(xdut.n)
set filetype=binary
write hbm.raw v(in) v(xdut.n)
.endc
.end

* hbm_ps at tt
* test deck for the oxide measurement
.include cells.spice
vgnd   vss 0 0
xdut   pad out vdd vss ibias  delta_guard
cdec   vdd vss 1n
.control
set filetype=ascii
tran 1n 20n
write hbm.raw v(pad) v(out)
.endc
.end

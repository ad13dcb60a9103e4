THD of the input core alone, 10 kHz sine from 0.3 to 2.7 V through 10 kohm

* ----------------------------------------------------------------------------
* core_thd.spice    input core THD at 10 kHz, loop closed on fb
* ----------------------------------------------------------------------------

.include ip/bias_mirror.spice

* ---------------------------------------------------------------- supply and bias
vdd      vdd    0      {vdd}
vref     ref    0      {vdd}
ibias    ref    ibias  10u
xbias    ibias  vbp    vdd  0  bias_mirror

* ---------------------------------------------------------------- source
vsrc     src    0      sin(1.5 1.2 10k)
rsrc     src    pad    10k

* ---------------------------------------------------------------- device
xdut     pad out out vbp vdd 0  input_core
xload    out    0      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56

.control
* Tolerances are tightened because -70 dB of 1.2 V is only 0.38 mV.
option reltol=1e-6 vntol=1e-9
set nfreqs=11
save v(out)
tran 10n 400u 0 20n
fourier 10k v(out) > fourier.txt
.endc
.end

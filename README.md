# delta-guard

delta-guard is a protected analog sense input for a 5 V power-management chip
on SKY130. It carries a pin's voltage to the 10 pF sampling capacitor of the
chip's monitor ADC and survives a 2 kV human-body-model discharge without
overstressing the buffer's gate oxide. The pad carries no clamp NMOS. Two
low-voltage-triggered SCRs take the discharge, a res_high_po series resistor
and a secondary clamp of kit diodes keep its fast part off the buffer, and a
two-stage Miller-compensated follower with a g5v0d10v5 PMOS input pair drives
the sampling capacitor. The devices are all taken from the SKY130 PDK, apart
from the pnpn core of each SCR, which is a Verilog-A compact model.

## 1 Design files

The blocks are placed in the files below.

| Block | File | Ports |
|---|---|---|
| delta_guard | ip/delta_guard.spice | pad out vdd vss ibias |
| scr_down | ip/scr_down.spice | pad vss |
| scr_up | ip/scr_up.spice | vdd pad vss |
| input_core | ip/input_core.spice, ip/follower.spice | pad out fb vbp vdd vss (fb must be tied to out) |
| bias_mirror | ip/bias_mirror.spice | ibias vbp vdd vss |
| SCR core | va/scr.va (Verilog-A, compiled by OpenVAF) | anode, n-well, p-base, cathode |
| real-number model | model/delta_guard.sv (SystemVerilog, Icarus) | pad pad_rs pad_v pad_i out vdd vss ibias scr_down_on scr_up_on |

The table below lists the kit devices of each block.

| Device | Kit model | Used in |
|---|---|---|
| 5 V NMOS and PMOS | nfet_g5v0d10v5, pfet_g5v0d10v5 | follower, bias_mirror, SCR trigger NMOS |
| 11 V p+/n-well diode | diode_pd2nw_11v0 | D_up, SCR anode junctions, forward and reverse diodes |
| 11 V n+/p-well diode | diode_pw2nd_11v0 | D_dn, SCR blocking and cathode junctions |
| high-value poly resistor | res_high_po (1.41 um and 0.35 um wide) | R_ser, Rz, scr_up gate resistor |
| MIM capacitor | cap_mim_m3_1 | C_f, Cc, scr_up gate coupling |

## 2 Datasheet

doc/datasheet.rst is the datasheet. It gives the block diagram and pins, the
operating conditions, the electrical characteristics at every corner, ESD and
latch-up with the requirements that the pad ring must meet, the layout, the
real-number model with its parameters, agreement and speed, and the
limitations. Each figure names the sign-off run that made it and whether it
comes from the schematic, the extracted core or the model. Its plots are
made by `make plots` (scripts/plots.tcl, record in runs/plots.txt).

## 3 Range crossings

`make crossings` runs the shortest bench of each block at six crossings of the
specification's ranges and writes runs/crossings.txt (commit 83cc8b3, with
input_core extracted). The crossings are ss at -40 C and 5.5 V with res and cap high, ff
at 125 C and 4.5 V with res and cap low, ss with res and cap low at -40 C and
125 C, and ff with res and cap high at -40 C and 125 C. No row is missed.
The cases that come within 10 % of a limit are listed below, apart from the
SCR trigger and least on-voltage, whose windows (10.5 to 11.5 V and 3.0 to
3.5 V) are themselves narrower than 10 % at either end.

| Crossing | Figure | Value | Limit |
|---|---|---|---|
| ss, res and cap low, -40 C, 4.5 V | scr_up trigger on a 1.2 V/ns ramp | 6.94 V | at most 7 V |
| ss, res and cap low, 125 C, 4.5 V | THD (stretch row) | -87.0 dB | at most -80 dB |
| ss, res and cap low, -40 C, 4.5 V | HBM ND gate oxide after 10 ns | 6.17 V | at most 7 V (12 % margin) |

## 4 Build and sign-off

The two commands below are run from the project root. `make` compiles the SCR
core to build/osdi/scr.osdi with OpenVAF, draws build/gds/input_core.gds with
Magic, extracts it with `signoff extract` and writes the simulated netlist
build/extracted/input_core_sim.spice. `make test` runs the unit tests of the
project's own measurements, the self-checking Icarus testbench of the
real-number model (tests/model_tb.sv), and then `signoff run` on every
configuration in signoff/ (delta_guard.toml for the whole input,
input_core.toml for the drawn core).

```
make
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command,
installed with the machine image), ngspice 45, OpenVAF, Magic, Netgen, Tcl
8.6, GNU Make, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. KLayout
is needed only for `make layout-png`, and gnuplot only for `make plots`.
`.ci/run` installs the Debian packages among them (Tcl, Make, rsync and
Icarus Verilog) and stops if one of the others is missing. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN`
means that every failing item is on the open list, signoff/pending, which CI
prints first.

The recorded studies are make targets outside CI, each writing its record
under runs/ from a copy of the committed sources: `make crossings`,
`make ballast-window`, `make hbm-sensitivity`, `make model-speed`,
`make pad-edges` and `make plots`.

## 5 Documents

The design review table is in doc/design_review.rst, and each design failure
met during development is recorded in doc/failures.rst with its cause and fix.
The reference for the protection scheme is J. Choi and C. Park, "A
Thyristor-Only Input ESD Protection Scheme for CMOS RF ICs", Circuits and
Systems, vol. 2, no. 3, 2011.

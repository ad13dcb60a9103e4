# delta-guard

delta-guard is a protected analog sense input for a 5 V power-management chip
on SKY130. It carries a pin's voltage to the 10 pF sampling capacitor of the
chip's monitor ADC and survives a 2 kV human-body-model discharge without
overstressing the buffer's gate oxide. The pad carries no clamp NMOS. Two
low-voltage-triggered SCRs take the discharge, a res_high_po series resistor
and a secondary clamp of kit diodes keep its fast part off the buffer, and a
two-stage Miller-compensated follower with a g5v0d10v5 PMOS input pair drives
the sampling capacitor. Every device is a 5 V (g5v0d10v5) device of the
SKY130 PDK.

## 1 Block diagram

```
                 VDD ─────────┬───────────────┬──────────────┐
                              │               │              │
                          ┌───┴───┐        D_up (kit)    ┌───┴──────┐
                          │scr_up │           │          │ follower │
   PAD ──┬────────────────┤ A→K   │   R_ser   │          │  +  out ├──┬── OUT ── 10 pF (ADC)
         │                └───────┘──/\/\/──── IN_INT ───┤  -       │  │
         │                          (res_high_po)  │  C_f  └──┬──┬────┘  │
     ┌───┴────┐                                D_dn (kit)     │  └─ fb ─┘
     │scr_down│                                   │          vbp
     │ A→K    │                                   │           │
     └───┬────┘                                   │     ┌─────┴──────┐
         │                                        │     │bias_mirror │── IBIAS (10 uA in)
 VSS ────┴────────────────────────────────────────┴─────┴────────────┘
```

The blocks are placed in the files below.

| Block | File | Ports |
|---|---|---|
| delta_guard | ip/delta_guard.spice | pad out vdd vss ibias |
| scr_down | ip/scr_down.spice | pad vss |
| scr_up | ip/scr_up.spice | vdd pad vss |
| input_core | ip/input_core.spice, ip/follower.spice | pad out fb vbp vdd vss (fb must be tied to out) |
| bias_mirror | ip/bias_mirror.spice | ibias vbp vdd vss |
| SCR core | va/scr.va (Verilog-A, compiled by OpenVAF) | anode, n-well, p-base, cathode |

## 2 Results

RESULTS_TABLE

## 3 Build and sign-off

The two commands below are run from the project root. `make` compiles the SCR
core to build/osdi/scr.osdi with OpenVAF. `make test` runs the unit tests of
the project's own measurements and then `signoff run` on every configuration
in signoff/.

```
make
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command,
installed with the machine image), ngspice 45, OpenVAF, Tcl 8.6, GNU Make and
the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages among
them and stops if one of the others is missing. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN`
means that every failing item is on the open list, signoff/pending, which CI
prints first.

## 4 Documents

The design review table is in doc/design_review.rst, and each design failure
met during development is recorded in doc/failures.rst with its cause and fix.
The reference for the protection scheme is J. Choi and C. Park, "A
Thyristor-Only Input ESD Protection Scheme for CMOS RF ICs", Circuits and
Systems, vol. 2, no. 3, 2011.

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

Every figure below comes from the schematic (transistors with the SCR models
and estimated wire loads; no layout is extracted yet). Each is the worst over
the five corners of the sign-off run `signoff run signoff/delta_guard.toml` of
commit ef7db43, unless a row is set at one corner. The corners are tt (5.0 V,
27 C), ss_cold (4.5 V, -40 C), ss_hot (4.5 V, 125 C), ff_cold (5.5 V, -40 C)
and ff_hot (5.5 V, 125 C).

| Figure | Limit | Worst | At |
|---|---|---|---|
| Output error, 0.3 to 2.7 V ramp through 10 kohm | at most 5 mV | 0.074 mV (tt), 0.254 mV | ss_hot |
| THD, 10 kHz, 0.3 to 2.7 V through 10 kohm | at most -70 dB | -86.3 dB | ss_hot |
| THD with mismatch, 5 samples | at most -70 dB | -97.2 dB | tt |
| Pad capacitance at 1.5 V | at most 1.2 pF | 0.601 pF | ss_hot |
| Pad leakage at 125 C, pad 0 V to supply | at most 20 nA | 2.17 nA | ff process, 5.5 V |
| Unity-gain bandwidth into 10 pF | at least 5 MHz | 7.09 MHz | ss_hot |
| Phase margin into 10 pF | at least 60 deg | 71.3 deg | ff_hot |
| Supply current, idle | at most 400 uA | 216 uA | tt |
| Offset sigma, 30 samples (stretch) | at most 3 mV | 2.40 mV | tt |
| SCR trigger voltage, both SCRs | 10.5 to 11.5 V | 10.82 to 10.94 V | ss_hot, ss_cold |
| SCR least on-voltage | 3.0 to 3.5 V | 3.18 to 3.20 V | |
| SCR holding current | 0.5 to 2.5 mA | 0.71 to 1.78 mA | ss_hot, ss_cold |
| SCR on-voltage at 1.2 A | at most 6 V | 4.77 V | ss_hot |
| scr_up trigger on a 1.2 V/ns ramp | at most 7 V | 6.59 V | ff_cold |
| HBM gate oxide, peak, PS / NS / PD / ND | at most 12 V | 4.93 / 0.68 / 1.01 / 6.06 V | ff_cold |
| HBM gate oxide after 10 ns, PS / NS / PD / ND | at most 7 V | 4.93 / 0.68 / 1.01 / 5.87 V | ff_cold |
| Pad current 10 us after 100 mA for 1 us, 5.5 V, 125 C | at most 1 uA | 0.0012 uA | ff_hot |
| Pad current 10 us after an SCR, or both, started on | at most 1 uA | 0.0012 uA | ff_hot |
| Real-number model against transistors | at most 1 mV | not measured, the model is not written yet | |

The HBM benches were also repeated with a holding current of 5 mA by
`make hbm-sensitivity`, whose record is runs/hbm_sensitivity.txt. HBM ND then
leaves up to 8.4 V on the input gate oxide after 10 ns, so the design relies on
the holding current staying below 2.5 mA.

Open items are listed in signoff/pending, which CI prints. They are the
real-number model and its agreement row, the layout of input_core, the
planted faults, the datasheet, the range-crossing runs of the SCRs, and one
limitation of the sign-off command.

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

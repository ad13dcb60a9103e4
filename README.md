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

## 1 Block diagram

```
         VDD ───────┬─────────┬───────────────┬──────────────┐
                    │         │               │              │
            ┌───────┴───────┐ │               │              │
            │ supply_sense  │ │               │              │
            └───────┬───────┘ │               │              │
          settled_b │         │               │              │
          unsettled │         │               │              │
                    │     ┌───┴───┐        D_up (kit)    ┌───┴──────┐
                    └─────┤scr_up │           │          │ follower │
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
| scr_up | ip/scr_up.spice | vdd pad vss settled_b unsettled |
| supply_sense | ip/supply_sense.spice | vdd vss settled settled_b unsettled |
| input_core | ip/input_core.spice, ip/follower.spice | pad out fb vbp vdd vss (fb must be tied to out) |
| bias_mirror | ip/bias_mirror.spice | ibias vbp vdd vss |
| SCR core | va/scr.va (Verilog-A, compiled by OpenVAF) | anode, n-well, p-base, cathode |
| real-number model | model/delta_guard.sv (SystemVerilog, Icarus and Verilator) | pad pad_slope pad_rs pad_v pad_v_slope pad_i pad_i_slope out out_slope vdd vss ibias scr_down_on scr_up_on settled |

The table below lists the kit devices of each block.

| Device | Kit model | Used in |
|---|---|---|
| 5 V NMOS and PMOS | nfet_g5v0d10v5, pfet_g5v0d10v5 | follower, bias_mirror, SCR trigger NMOS |
| 11 V p+/n-well diode | diode_pd2nw_11v0 | D_up, SCR anode junctions, forward and reverse diodes |
| 11 V n+/p-well diode | diode_pw2nd_11v0 | D_dn, SCR blocking and cathode junctions |
| high-value poly resistor | res_high_po (1.41 um and 0.35 um wide) | R_ser, Rz, scr_up gate resistor |
| MIM capacitor | cap_mim_m3_1 | C_f, Cc, scr_up gate coupling |

## 2 Results

The figures come from `signoff run` on signoff/delta_guard.toml at commit
4b08670, which ends in SIGNOFF OPEN (its two open rows are named at the end of this
section), and on signoff/input_core.toml at commit de7730f, which ends in
SIGNOFF PASS; the drawn core is the same at both.
input_core is simulated from its extracted layout, and the SCRs and
bias_mirror from their schematics (signoff prints such rows as "met on the
schematic", because the SCRs stay schematic as specified). Each figure is the
worst of the five corners: tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C), ss_hot
(4.5 V, 125 C), ff_cold (5.5 V, -40 C) and ff_hot (5.5 V, 125 C), with res
and cap high at ss and low at ff. The table gives every row of the
specification. The real-number model has since been replaced by an
event-driven one, whose row reads 0.117 mV at ss_hot in the model bench runs
of commit 51b34bf; its figures by corner are in section 6.3 of the datasheet.

| Figure | Limit | Worst | At |
|---|---|---|---|
| Output error, 0.3 to 2.7 V ramp through 10 kohm, typical | at most 5 mV | 0.083 mV | tt |
| Output error, 0.3 to 2.7 V ramp through 10 kohm | at most 5 mV | 0.253 mV | ss_hot |
| THD, 10 kHz, 0.3 to 2.7 V through 10 kohm | at most -70 dB | -86.2 dB | ss_hot |
| THD with mismatch, worst of 5 samples | at most -70 dB | -94.2 dB | tt |
| THD (stretch) | at most -80 dB | -86.2 dB | ss_hot |
| THD of the drawn core alone into 10 pF (input_core) | at most -70 dB | -85.9 dB | ss_hot |
| Pad capacitance at 1.5 V | at most 1.2 pF | 0.796 pF | ss_hot |
| Pad leakage at 125 C, pad 0 V to the supply | at most 20 nA | 2.23 nA | ff, 125 C |
| Unity-gain bandwidth into 10 pF | at least 5 MHz | 6.86 MHz | ss_hot |
| Phase margin into 10 pF | at least 60 deg | 71.2 deg | ff_hot |
| Supply current, idle | at most 400 uA | 218 uA | tt |
| Offset sigma, 30 samples (stretch) | at most 3 mV | 2.15 mV | tt |
| Real-number model against transistors on the ramp | at most 1 mV | 0.116 mV | ss_hot |
| Trigger voltage of scr_down and scr_up | at least 10.5 V | 10.82 V | ss_hot |
| HBM PS gate oxide, peak | at most 12 V | 4.94 V | ff_cold |
| HBM PS gate oxide after 10 ns | at most 7 V | 4.94 V | ff_cold |
| HBM NS gate oxide, peak | at most 12 V | 0.68 V | ff_cold |
| HBM NS gate oxide after 10 ns | at most 7 V | 0.68 V | ff_cold |
| HBM PD gate oxide, peak | at most 12 V | 1.01 V | ff_cold |
| HBM PD gate oxide after 10 ns | at most 7 V | 1.01 V | ff_cold |
| HBM ND gate oxide, peak | at most 12 V | 6.03 V | ff_cold |
| HBM ND gate oxide after 10 ns | at most 7 V | 5.89 V | ff_cold |
| Pad current 10 us after 100 mA for 1 us, 5.5 V, 125 C | at most 1 uA | 0.0012 uA | ff_hot |

The same run holds the rows of the project's own. The ones that bound the
design most closely are listed below.

| Figure | Limit | Worst | At |
|---|---|---|---|
| Offset sigma, 30 samples | at most 3 mV | 2.18 mV | ss_cold |
| THD with mismatch, worst of 5 samples | at most -70 dB | -85.4 dB | ss_hot |
| R_ser x C_int, from the model's block benches | 10 to 20 ns | 10.3 ns | ff_cold |
| R_ser x C_int, from the model's block benches | 10 to 20 ns | 18.5 ns | ss_hot |
| scr_up trigger on a 1.2 V/ns ramp | at most 7 V | 6.63 V | ff_cold |
| Least pad source resistance that cannot hold a fired SCR, 5.5 V | at most 5 kohm | 3.27 kohm | ff_hot |
| Every buffer transistor, HBM ND, after 10 ns | at most 7 V | 5.89 V | ff_cold |

The drawn core is signed off by itself on the figures below.

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS against ip/input_core.spice and ip/follower.spice | match |
| Area (input_core.area_um2) | 16920 um2 |
| Extracted wiring capacitance (input_core.wiring_fF) | 507 fF |
| R_ser, eight strips of 1.41 x 21.5 um in layout and schematic | 41.84 kohm at tt |

On the powered chip, the hot_plug bench (rows of the project's own, every
corner, schematic, commit 4b08670) drives the pad from 0 V to VDD and back:
through 50 ohm to 1 kohm with 1 ns edges no SCR fires at any corner. A 0.1 ns
fall from VDD after a slow rise still latches scr_up at ss_hot and ff_hot
(15.1 and 32.3 mA); that row stands open in signoff/pending, so the last line
of that run is SIGNOFF OPEN, not SIGNOFF PASS.

## 3 Datasheet

doc/datasheet.rst is the datasheet. It gives the pins, the operating
conditions, the electrical characteristics at every corner, ESD and latch-up
with the requirements that the pad ring must meet, the layout with its ports
and the currents of its protection paths, the real-number model with its
parameters, agreement and speed, and the limitations. Each figure names the
sign-off run that made it and whether it comes from the schematic, the
extracted core or the model. Its plots are made by `make plots`
(scripts/plots.tcl, record in runs/plots.txt).

## 4 Range crossings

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

## 5 Build and sign-off

The two commands below are run from the project root. `make` compiles the SCR
core to build/osdi/scr.osdi with OpenVAF, draws build/gds/input_core.gds with
Magic, extracts it with `signoff extract` and writes the simulated netlist
build/extracted/input_core_sim.spice, in which layout/extracted.tcl takes off
the plate overlap of each MIM unit that Magic counts as wiring (measured by
layout/mim_units.tcl on a lone unit of each size). `make test` runs the unit tests of the
project's own measurements, the self-checking testbench of the real-number
model (tests/model_tb.sv) under Icarus and under Verilator, and then
`signoff run` on every
configuration in signoff/ (delta_guard.toml for the whole input,
input_core.toml for the drawn core).

```
make
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command,
installed with the machine image), ngspice 45, OpenVAF, Magic, Netgen, Tcl
8.6, GNU Make, Icarus Verilog, Verilator 5.046 and the SKY130 PDK under
`$PDK_ROOT`. KLayout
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

## 6 Documents

The design review table is in doc/design_review.rst, and each design failure
met during development is recorded in doc/failures.rst with its cause and fix.
The reference for the protection scheme is J. Choi and C. Park, "A
Thyristor-Only Input ESD Protection Scheme for CMOS RF ICs", Circuits and
Systems, vol. 2, no. 3, 2011.

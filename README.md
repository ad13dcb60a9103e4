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

The table below lists the kit devices of each block.

| Device | Kit model | Used in |
|---|---|---|
| 5 V NMOS and PMOS | nfet_g5v0d10v5, pfet_g5v0d10v5 | follower, bias_mirror, SCR trigger NMOS |
| 11 V p+/n-well diode | diode_pd2nw_11v0 | D_up, SCR anode junctions, forward and reverse diodes |
| 11 V n+/p-well diode | diode_pw2nd_11v0 | D_dn, SCR blocking and cathode junctions |
| high-value poly resistor | res_high_po (1.41 um and 0.35 um wide) | R_ser, Rz, scr_up gate resistor |
| MIM capacitor | cap_mim_m3_1 | C_f, Cc, scr_up gate coupling |

## 2 Results

The figures come from two sign-off runs, `signoff run signoff/delta_guard.toml`.
The schematic run, of commit 43be48a, simulates every block from its
schematic with estimated wire loads. The extracted run, of commit 729dee1,
simulates input_core from its extracted layout, with the SCRs and bias_mirror
from their schematics (signoff prints such rows as "met on the schematic",
because the SCRs stay schematic as specified). Each figure is the worst over
the five corners: tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C), ss_hot (4.5 V,
125 C), ff_cold (5.5 V, -40 C) and ff_hot (5.5 V, 125 C), with res and cap
high at ss and low at ff.

| Figure | Limit | Schematic, 43be48a | At | Extracted, 729dee1 | At |
|---|---|---|---|---|---|
| Output error, 0.3 to 2.7 V ramp through 10 kohm, tt | at most 5 mV | 0.074 mV | tt | 0.082 mV | tt |
| Output error, 0.3 to 2.7 V ramp through 10 kohm | at most 5 mV | 0.254 mV | ss_hot | 0.253 mV | ss_hot |
| THD, 10 kHz, 0.3 to 2.7 V through 10 kohm | at most -70 dB | -86.3 dB | ss_hot | -86.1 dB | ss_hot |
| THD with mismatch, 5 samples | at most -70 dB | -97.2 dB | tt | -95.5 dB | tt |
| Pad capacitance at 1.5 V | at most 1.2 pF | 0.601 pF | ss_hot | 0.632 pF | ss_hot |
| Pad leakage at 125 C, pad 0 V to supply | at most 20 nA | 2.17 nA | ff | 2.17 nA | ff |
| Unity-gain bandwidth into 10 pF | at least 5 MHz | 7.09 MHz | ss_hot | 6.67 MHz | ss_hot |
| Phase margin into 10 pF | at least 60 deg | 71.3 deg | ff_hot | 72.4 deg | ff_hot |
| Supply current, idle | at most 400 uA | 216 uA | tt | 218 uA | tt |
| Offset sigma, 30 samples (stretch) | at most 3 mV | 2.40 mV | tt | 2.32 mV | tt |
| HBM PS gate oxide, peak | at most 12 V | 4.93 V | ff_cold | 4.92 V | ff_cold |
| HBM PS gate oxide after 10 ns | at most 7 V | 4.93 V | ff_cold | 4.92 V | ff_cold |
| HBM NS gate oxide, peak | at most 12 V | 0.68 V | ff_cold | 0.68 V | ff_cold |
| HBM NS gate oxide after 10 ns | at most 7 V | 0.68 V | ff_cold | 0.68 V | ff_cold |
| HBM PD gate oxide, peak | at most 12 V | 1.01 V | ff_cold | 1.01 V | ff_cold |
| HBM PD gate oxide after 10 ns | at most 7 V | 1.01 V | ff_cold | 1.01 V | ff_cold |
| HBM ND gate oxide, peak | at most 12 V | 6.06 V | ff_cold | 5.97 V | ff_cold |
| HBM ND gate oxide after 10 ns | at most 7 V | 5.86 V | ff_cold | 5.83 V | ff_cold |
| Pad current 10 us after 100 mA for 1 us, 5.5 V, 125 C | at most 1 uA | 0.0012 uA | ff_hot | 0.0012 uA | ff_hot |
| Pad current 10 us after an SCR, or both, started on, 5.5 V, -40 and 125 C | at most 1 uA | 0.0012 uA | ff_hot | 0.0012 uA | ff_hot |
| Real-number model against transistors | at most 1 mV | not measured | | not measured | |

The SCRs are the same in both runs. Their figures from the extracted run are
listed below, where the upper trigger bound, the least on-voltage, the holding
current, the on-voltage at 1.2 A, the ramp trigger and the latch-free source
resistance are limits of the project's own.

| SCR figure | Limit | Worst | At |
|---|---|---|---|
| Trigger voltage, both SCRs | at least 10.5 V | 10.82 V | ss_hot |
| Trigger voltage, both SCRs | at most 11.5 V | 10.94 V | ss_cold |
| Least on-voltage | 3.0 to 3.5 V | 3.18 V | ss_cold |
| Holding current | 0.5 to 2.5 mA | 0.71 mA | ss_hot |
| Holding current | 0.5 to 2.5 mA | 1.78 mA | ss_cold |
| On-voltage at 1.2 A | at most 6 V | 4.77 V | ss_hot |
| scr_up trigger on a 1.2 V/ns ramp | at most 7 V | 6.59 V | ff_cold |
| Least latch-free pad source resistance, 5.5 V, 125 C | at most 5 kohm | 3.27 kohm | ff_hot |

The drawn core is signed off on its own by `signoff run signoff/input_core.toml`
(commit 729dee1, SIGNOFF PASS). The table gives its layout figures.

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS against ip/input_core.spice and ip/follower.spice | match, 13 devices and 6 ports |
| Area (input_core.area_um2) | 15774 um2 |
| Extracted wiring capacitance (input_core.wiring_fF) | 704 fF |
| THD of the core alone into 10 pF (core_thd, limit -70 dB) | -85.7 dB at ss_hot |

The layout is drawn by layout/input_core.tcl from the kit's device
generators. The input pair is one 20-finger device in its own n-well on the
tail, in two-finger groups A B B A A B B A between dummies. The NMOS mirror
is interdigitated between dummies, R_ser is eight res_high_po strips in
series, and Cc is three MIM units. doc/input_core_layout.png is made from the
GDS by `make layout-png` (layout/plot.py, a KLayout script, because KLayout
has no Tcl interface).

Magic extracts the 11 V clamp diodes without the rs_int=0 that the schematic
gives them, and the kit's default series resistance then draws microamperes
out of IN_INT and stalls the HBM transients. layout/extracted.tcl therefore
writes the simulated netlist from Magic's own extraction with rs_int=0 on both
diodes and perim=0 on D_dn, as in the schematic. signoff checks that this
netlist matches the schematic and holds at least half of Magic's capacitance
(it holds all of it).

`make hbm-sensitivity` repeats the HBM benches with the SCR emitter shunts cut
to 135 ohm, which sets the holding current to 3.2 to 7.1 mA by corner (5.0 mA
at tt). HBM ND then leaves up to 8.4 V on the input gate oxide after 10 ns
(runs/hbm_sensitivity.txt, commit 49c241b with input_core extracted), so the
design relies on a holding current below 2.5 mA.

Open items are listed in signoff/pending, which CI prints. They are the
real-number model and its agreement row, the planted fault that moves a model
figure, the datasheet, and one limitation of the sign-off command.

## 3 Pad-ring requirements

The SCRs are not drawn. The pad ring that draws them must meet the values
below, which the SCR subcircuits assume.

| Requirement | Value | Source |
|---|---|---|
| Forward-path ballast of scr_up (p-well and deep n-well to the anode ring) | 3 to 100 ohm, drawn 6 ohm | runs/ballast_window.txt (`make ballast-window`, commit 83cc8b3, input_core extracted) |
| SCR width | 30 um, anode to cathode 13.1 um | ip/scr_down.spice, ip/scr_up.spice |
| Least on-voltage of each SCR, from TLP | at least 3.0 V at 125 C | design review finding 3 |
| Pad source resistance that cannot hold a fired SCR, 5.5 V, 125 C | 5 kohm or more | rows scr_down_latch_free, scr_up_latch_free |

Below 3 ohm of ballast the 1 nF decoupling is left charged in HBM PS, and at
2.5 ohm the worst buffer transistor sees 7.01 to 7.05 V after 10 ns. No row is
missed from 3 to 100 ohm in PS or PD at tt and ff_cold.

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
build/extracted/input_core_sim.spice. `make test` runs the unit tests of the
project's own measurements and then `signoff run` on every configuration in
signoff/ (delta_guard.toml for the whole input, input_core.toml for the drawn
core).

```
make
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command,
installed with the machine image), ngspice 45, OpenVAF, Magic, Netgen, Tcl
8.6, GNU Make and the SKY130 PDK under `$PDK_ROOT`. KLayout is needed only
for `make layout-png`. `.ci/run` installs the Debian packages among
them and stops if one of the others is missing. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN`
means that every failing item is on the open list, signoff/pending, which CI
prints first.

The recorded studies are make targets outside CI, each writing its record
under runs/ from a copy of the committed sources: `make crossings`,
`make ballast-window` and `make hbm-sensitivity`.

## 6 Documents

The design review table is in doc/design_review.rst, and each design failure
met during development is recorded in doc/failures.rst with its cause and fix.
The reference for the protection scheme is J. Choi and C. Park, "A
Thyristor-Only Input ESD Protection Scheme for CMOS RF ICs", Circuits and
Systems, vol. 2, no. 3, 2011.

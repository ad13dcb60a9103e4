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


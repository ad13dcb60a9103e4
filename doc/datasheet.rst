..
   ----------------------------------------------------------------------------
   datasheet.rst    datasheet of the delta-guard protected sense input
   ----------------------------------------------------------------------------

==========================================
delta-guard protected sense input, SKY130
==========================================

1 Description
=============

delta-guard carries the voltage of a package pin to the 10 pF sampling
capacitor of a monitor ADC in a 5 V power-management chip. It survives a
2 kV human-body-model discharge on the pin without overstressing the gate
oxide of its buffer, and it adds no clamp NMOS to the pad.

Two low-voltage-triggered SCRs at the pad take the discharge, one from the pad
to VSS (scr_down) and one from VDD to the pad (scr_up). A res_high_po series
resistor (R_ser, 42 kohm at tt) and a secondary clamp of two 11 V kit diodes
keep the fast part of the discharge off the buffer. A two-stage Miller-compensated
follower with a g5v0d10v5 PMOS input pair drives the sampling capacitor, and
a PMOS mirror biases it from a 10 uA reference. Every device is a SKY130 PDK
device, apart from the pnpn core of each SCR, which is a Verilog-A compact
model. The core (R_ser, the secondary clamp and the follower) is drawn. The
SCRs are left to the pad ring, which must meet the requirements of
section 4.5. A small block, supply_sense, keeps a copy of VDD that trails it
by about 5 us. Once the supply has stood for that long it turns on two
shunts across the wells of scr_up, so that a fast fall of the powered pad
from VDD cannot fire it (section 4.3); on an unpowered chip, and for some
microseconds after power-up, the shunts are off and scr_up triggers as the
ESD rows require.

1.1 Block diagram
-----------------

The figure shows the blocks and their nets.

::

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

supply_sense sits between VDD and VSS; its outputs settled_b and unsettled
gate the shunts of scr_up.

1.2 Pins
--------

The IP has five pins.

====== ========= ==============================================================
Pin    Type      Function
====== ========= ==============================================================
pad    analog    sense input at the bond pad, 0.3 to 2.7 V in operation
out    analog    follower output to the ADC's 10 pF sampling capacitor
vdd    supply    4.5 to 5.5 V
vss    ground    substrate and return
ibias  analog    reference current input, 10 uA into the pin
====== ========= ==============================================================

1.3 Views
---------

The views below are delivered.

=============== ===================================== ===========================
View            Files                                 Use
=============== ===================================== ===========================
Schematic       ip/\*.spice, va/scr.va                transistor-level simulation
Layout          layout/input_core.tcl (Magic)         input_core, built by make
Model           model/delta_guard.sv                  real-number system simulation
=============== ===================================== ===========================

2 Operating conditions
======================

The IP is specified under the conditions below.

===================================== ================= ============
Condition                             Range             Unit
===================================== ================= ============
Supply, VDD - VSS                     4.5 to 5.5        V
Junction temperature                  -40 to 125        C
Reference current into ibias          10                uA
Pad voltage in operation              0.3 to 2.7        V
Source resistance at the pad          10 (as measured)  kohm
Load on out                           10 (MIM)          pF
===================================== ================= ============

Every figure is taken at five corners, with res and cap high at ss and low
at ff.

========= ========= ======== =============
Corner    Process   Supply   Temperature
========= ========= ======== =============
tt        tt        5.0 V    27 C
ss_cold   ss        4.5 V    -40 C
ss_hot    ss        4.5 V    125 C
ff_cold   ff        5.5 V    -40 C
ff_hot    ff        5.5 V    125 C
========= ========= ======== =============

3 Electrical characteristics
============================

Unless a section names another run, the figures of sections 3 to 6 come from
`signoff run` on signoff/delta_guard.toml and signoff/input_core.toml at
commit 5fc1d50 (both SIGNOFF PASS). That run simulates input_core from its
extracted layout, and the SCRs and bias_mirror from their schematics. The column "schematic" gives
the worst corner of the earlier run at commit 43be48a, in which every block
was simulated from its schematic with estimated wire loads.

3.1 Signal path
---------------

The signal-path figures are listed below at each corner, extracted core.

================================ ======= ======= ======= ======= ======= =========== ===============
Figure                           tt      ss_cold ss_hot  ff_cold ff_hot  Schematic   Limit
================================ ======= ======= ======= ======= ======= =========== ===============
Ramp error, mV (1)               0.079   0.111   0.253   0.058   0.115   0.254       at most 5
THD at 10 kHz, dB (2)            -97.6   -91.5   -86.3   -100.7  -92.7   -86.3       at most -70
Pad capacitance at 1.5 V, pF (5) 0.732   0.787   0.796   0.671   0.677               at most 1.2
Pad leakage at 125 C, nA (3)     1.36    0.93    0.93    2.17    2.17    2.17        at most 20
Unity-gain bandwidth, MHz        9.44    10.72   6.86    12.94   8.54    7.09        at least 5
Phase margin, deg                80.3    92.3    81.1    80.6    71.1    71.3        at least 60
R_ser x C_int, ns (4)            13.8    16.9    18.5    10.3    11.3                10 to 20
================================ ======= ======= ======= ======= ======= =========== ===============

(1) Largest abs(out - source) while the source ramps from 0.3 to 2.7 V in
1 ms through 10 kohm, from 20 us on. (2) A 10 kHz sine from 0.3 to 2.7 V
through 10 kohm. The specification's stretch goal of -80 dB is met as well.
(3) The largest pad current with the pad swept from 0 V to the supply at
125 C, at the corner's process and supply. (4) The time constant of R_ser and
the IN_INT capacitance, as the model takes them from its block benches. It is
a bound of the project's own, from the HBM budget. (5) The guarded design,
from the sign-off run of signoff/delta_guard.toml at commit ba6c9f2
(input_core extracted, SCRs and bias_mirror schematic; SIGNOFF OPEN on the two
hot_plug rows of section 4.3). Its circuit is that of commit 4b08670, whose
run gives the same 0.796 pF at ss_hot. The figure holds with the powered guard
of scr_up on, once the supply has settled; in the first microseconds after
power-up, while the guard is still off, it is lower. The schematic column's
run predates the guard and gives no figure for this row.

The figures below are taken at tt only, as the specification asks.

==================================================== ========== =========== ===============
Figure                                               Extracted  Schematic   Limit
==================================================== ========== =========== ===============
Supply current, idle, uA                             218        216         at most 400
Offset, sigma of 30 mismatch samples, mV             2.32       2.40        at most 3 (stretch)
THD with mismatch, worst of 5 samples, dB            -95.6      -97.2       at most -70
==================================================== ========== =========== ===============

Mismatch is also run at the slow corners, in rows of the project's own. The
figures are listed below, extracted core.

==================================================== ========== ========== ===============
Figure                                               ss_cold    ss_hot     Limit
==================================================== ========== ========== ===============
Offset, sigma of 30 mismatch samples, mV             2.37       2.30       at most 3
THD with mismatch, worst of 5 samples, dB            -90.9      -85.7      at most -70
==================================================== ========== ========== ===============

The follower's systematic offset is 12 to 68 uV and its gain 0.99994 to
0.99999 over the corners (section 6.2), so the ramp error is set by the lag of
the input network and the loop rather than by a static error.

.. image:: plot_ramp_error.png
   :alt: output error against source voltage on the 0.3 to 2.7 V ramp

.. image:: plot_loop.png
   :alt: loop gain and phase of the follower into 10 pF

3.2 Power-up
------------

With VDD ramped from 0 V to the corner's supply in 1 us and in 10 us, and the
pad held at 0.3 or 2.7 V through 10 kohm, the output settles to within
0.253 mV of the source, no SCR carries more than 0.60 uA, and the supply
current returns to idle. These are rows of the project's own in the same run.

4 ESD and latch-up
==================

4.1 Human-body model
--------------------

The four HBM benches discharge 100 pF at 2 kV through 1.5 kohm and 7.5 uH
into the pad, with the chip unpowered, VDD and VSS joined by 1 nF and one rail
grounded: PS and NS ground VSS, PD and ND ground VDD, and P and N are the
polarity. The table gives the largest voltage from either input transistor's
gate to its source, drain, bulk, VDD or VSS, over the whole run (peak) and
after 10 ns (late), at each corner.

================ ======= ======= ======= ======= ======= =========== ==============
Figure, V        tt      ss_cold ss_hot  ff_cold ff_hot  Schematic   Limit
================ ======= ======= ======= ======= ======= =========== ==============
PS peak          4.70    4.92    4.30    4.92    4.43    4.93        at most 12
PS late          4.70    4.92    4.30    4.92    4.43    4.93        at most 7
NS peak          0.61    0.68    0.49    0.68    0.50    0.68        at most 12
NS late          0.61    0.68    0.49    0.68    0.50    0.68        at most 7
PD peak          0.92    1.00    0.72    1.01    0.73    1.01        at most 12
PD late          0.92    1.00    0.72    1.01    0.73    1.01        at most 7
ND peak          5.13    5.66    4.41    5.97    4.73    6.06        at most 12
ND late          5.07    5.66    4.41    5.82    4.73    5.86        at most 7
================ ======= ======= ======= ======= ======= =========== ==============

The same benches report, without a limit, the largest late voltage across any
transistor of the follower and bias_mirror (all late) and the voltage left
between the rails after 10 ns (rails late).

================ ======= ======= ======= ======= =======
Figure, V        tt      ss_cold ss_hot  ff_cold ff_hot
================ ======= ======= ======= ======= =======
PS all late      4.70    4.92    4.30    4.92    4.43
PS rails late    4.09    4.16    4.06    4.16    4.06
NS all late      0.61    0.68    0.49    0.68    0.50
NS rails late    0.00    0.00    0.00    0.00    0.00
PD all late      0.92    1.00    0.72    1.01    0.73
PD rails late    0.00    0.00    0.00    0.00    0.00
ND all late      5.07    5.66    4.41    5.82    4.73
ND rails late    5.10    5.08    3.96    5.83    4.62
================ ======= ======= ======= ======= =======

In PS and ND the SCRs turn off near 1 us, once the discharge current falls
below their holding current, and the 1 nF then holds the rails (rails late)
to the end of the run. The late figures therefore rest on the holding
current staying below 2.5 mA. With it raised to 3.2 to 7.1 mA (the
emitter shunts cut to 135 ohm) HBM ND leaves up to 8.4 V after 10 ns
(runs/hbm_sensitivity.txt, `make hbm-sensitivity`, commit 49c241b).

.. image:: plot_hbm.png
   :alt: pad voltage and input gate-oxide voltage in the four HBM benches

4.2 SCR characteristics
-----------------------

Each SCR is characterised alone on forced currents from 1 nA to 2 A and on a
1.2 V/ns ramp. The two SCRs agree within 1.2 mV and 0.1 %, so one figure is
given for both.

===================================== ======= ======= ======= ======= ======= =================
Figure                                tt      ss_cold ss_hot  ff_cold ff_hot  Limit
===================================== ======= ======= ======= ======= ======= =================
Trigger voltage, V                    10.90   10.94   10.82   10.94   10.82   10.5 to 11.5
Least on-voltage (Vh), V              3.20    3.18    3.19    3.18    3.19    3.0 to 3.5
Current at least on-voltage (Ih), mA  1.26    1.78    0.71    1.78    0.71    0.5 to 2.5
On-voltage at 1.2 A, V                4.61    4.47    4.77    4.47    4.77    at most 6
scr_up trigger on 1.2 V/ns, V         5.82    5.84    4.50    6.59    5.16    at most 7
===================================== ======= ======= ======= ======= ======= =================

The lower trigger bound is a limit of the specification. The others are
limits of the project's own. Ih is read on a grid of 20 points a decade, so it
is resolved to about 12 %. In the plot below, the few nanoamperes that scr_up
carries from 0.1 V at 125 C are the reverse current of its substrate diode
(VSS to VDD), which the lone-device bench places across the SCR. They are not
pad leakage, which section 3.1 gives.

.. image:: plot_scr_iv.png
   :alt: forced-current I-V of scr_down and scr_up at -40 C and 125 C

4.3 Latch-up and recovery
-------------------------

A fired SCR stays on only while its source can deliver the holding current
above its least on-voltage. At 5.5 V and 125 C (ss_hot and ff_hot) the
greatest pad source resistance that can hold either SCR on is 3.27 kohm, so a
pad source of 5 kohm or more cannot latch it (rows of the project's own, at
most 5 kohm).

The recovery bench injects +100 mA and -100 mA into the pad for 1 us at 5.5 V
and 125 C, with the pad driven from 0.3 or 2.7 V through 10 kohm. 10 us later
the pad current is at most 0.0012 uA against the specification's 1 uA. The
bench also starts each SCR, and both in series, in the on state at -40 C and
125 C (tt, ss_hot and ff_hot). On a chip whose supply has stood for some
microseconds the guard below keeps scr_up from being started at all, so the
cases that start scr_up power the chip up 0.8 us before the kick, while the
guard is still off. The kicks give peak anode currents of 2.65 mA (scr_up
with scr_down, ss_hot, -40 C) to 57 mA, above the 2.5 mA that shows an SCR
was on. Every one has turned off 10 us later, with pad current at most
0.0052 uA and supply current at most 4.3e-6 uA above an idle copy with the
same supply history.

Powered guard of scr_up. On a powered chip a fast fall of the pad from VDD
pushes the displacement current of scr_up's blocking junction through its
well resistors, and its coupling MIM lifts its trigger gate above the pad.
supply_sense therefore turns on, once the supply has stood for some
microseconds, a 100 um NMOS from scr_up's p-well to the pad and a 40 um PMOS
from VDD to its n-well; both are off on an unpowered chip. The hot_plug bench
(rows of the project's own, every corner, schematic) idles the powered chip
with its pad at 0 V, drives the pad source to VDD and back through the source
resistance, and judges each SCR by the larger emitter current of its core.
The cases are r50, r200 and r1k (50 ohm, 200 ohm and 1 kohm, 1 ns edges),
r50_fast (50 ohm, 0.1 ns edges) and r50_fast_fall (50 ohm, 10 ns rise and
0.1 ns fall). The figures below are from the sign-off run of commit 4b08670.

================== ============================== ==================================
Case               Largest core current           10 us after the last edge
================== ============================== ==================================
r50                0.00038 mA (scr_up, ss_hot)    at most 5e-8 uA above idle
r200               0.00028 mA (scr_up, ss_hot)    at most 3.9e-7 uA above idle
r1k                0.000074 mA (scr_up, ss_hot)   at most 2.8e-6 uA above idle
r50_fast           scr_down fires on the rise at  at most 8.3e-8 uA above idle
                   tt, ss_hot and ff_hot and
                   holds 18 to 37 mA while the
                   source is high; off after
r50_fast_fall      nothing fires at tt, ss_cold   ss_hot 19689 uA, ff_hot 37911 uA;
                   and ff_cold; scr_up fires and  under 3e-8 uA at the other three
                   holds 15.1 mA (ss_hot) and     corners (open, section 7)
                   32.3 mA (ff_hot)
================== ============================== ==================================

No SCR fires on a 1 ns edge through 50 ohm to 1 kohm at any corner (the
rows allow 20 ns above 1 mA; no emitter reached 1 mA). The guard takes hold
5.9 us (ff_cold) to 10.3 us (ss_hot) after a 100 ns supply step, counted
where settled_b falls through 2 V (live_time bench, row guard_live_time);
until then the coupling of scr_up is live, as on the design before the
guard. The power-up rows were run with supply ramps of 1 us and 10 us, so 1 us
is the least supply rise time run; faster ramps were not run. The greatest
source resistance that can hold scr_up on the powered chip, whose shunts
raise its holding current, was not measured; the 3.27 kohm above is that of
the SCR with its shunts off.

4.4 SCR model assumptions
-------------------------

The SCRs are schematics around a Verilog-A pnpn core, and their figures hold
only as far as the assumptions below hold for the drawn devices.

- The trigger voltage is set by the breakdown law of the core and is no lower
  than 10.5 V, the drain rating of the g5v0d10v5 devices. The kit models no
  avalanche, so this law is not taken from the PDK.
- The least on-voltage is 3.18 to 3.20 V and the holding current 0.71 to
  1.78 mA. They follow from the well and substrate resistors and the
  anode-to-cathode spacing written in the subcircuits.
- The multiplication law of the core is an on-state law fitted to give these
  figures, not a physical avalanche model.
- The model has no thermal failure current. The on-voltage at 1.2 A (4.8 V)
  says nothing about the current at which a drawn SCR fails.
- The n-well to substrate junction of scr_down, from VSS to the pad, is stood
  in for by a pd2nw_11v0 diode, because the kit's n-well diode cannot be
  called in the sign-off flow. The deep n-well of scr_up is likewise built
  from kit diodes.

The least on-voltage is about three times that of the thyristors of the
reference design (1.0 V and 1.1 V in Table 1 of "A Thyristor-Only Input ESD
Protection Scheme for CMOS RF ICs"). That reference relies on the series path
of both thyristors needing 4 V to hold (its section 5.3). Here the series path
from VDD through scr_up, the pad and scr_down to VSS must turn off across a
5.5 V supply, which needs each least on-voltage above 2.75 V. The drawn SCRs
must therefore show a least on-voltage of at least 3.0 V at 125 C. The
integrator must confirm it by TLP (100 ns pulses past the snapback to 1.2 A)
at 25 C and 125 C, and must confirm the holding current (0.5 to 2.5 mA) and
the trigger voltage (10.5 to 11.5 V) on the same structures.

4.5 Pad-ring requirements
-------------------------

The SCRs are not drawn. The pad ring that draws them must meet the values
below, which the SCR subcircuits assume.

======================================================= ======================== ===============================================
Requirement                                             Value                    Source
======================================================= ======================== ===============================================
Forward-path ballast of scr_up                          3 to 100 ohm, 6 drawn    runs/ballast_window.txt, commit 83cc8b3
SCR width                                               30 um                    ip/scr_down.spice, ip/scr_up.spice
Anode-to-cathode spacing                                13.1 um                  ip/scr_down.spice, ip/scr_up.spice
Least on-voltage of each SCR, by TLP                    at least 3.0 V at 125 C  section 4.4
Pad source resistance that cannot hold a fired SCR      5 kohm or more           section 4.3
======================================================= ======================== ===============================================

Below 3 ohm of ballast the 1 nF is left charged in HBM PS, and at 2.5 ohm the
worst buffer transistor sees 7.01 to 7.05 V after 10 ns.

4.6 Pad edges in operation
--------------------------

The pad-edge study (`make pad-edges`, scripts/pad_edges.tcl, record
runs/pad_edges.txt, commit ec004b4, input_core extracted) drives the powered pad,
at tt and ff_hot, with three kinds of edge: from 1.5 V to a level from +7 to
+50 V or from -1 to -50 V (rise times 1 ns to 1 us, 50 ohm to 10 kohm), with
a return to 2.7 V after a positive edge or 0.3 V after a negative one; falls
from VDD to 0 V and back; and rises from 0 V to VDD and back (1 ns and 10 ns
through 50 ohm, 1 kohm and 10 kohm, and 0.1 ns through 50 ohm and 1 kohm).
An SCR counts as fired when it carries more than 1 mA with less than 7 V
across it for 20 ns or more. The edges that fire an SCR are listed below.

=============== ============ ============= =========== ===============================
Edge            Rise time    Source        Corner      Result
=============== ============ ============= =========== ===============================
+30 V           1 ns         50 ohm        ff_hot      scr_down fires, turns off
+50 V           1 ns         50 ohm, 1 k   ff_hot      scr_down fires, turns off
+50 V           1 ns         50 ohm        tt          scr_down fires, turns off
=============== ============ ============= =========== ===============================

No rail edge run fires either SCR: the falls from VDD to 0 V and the rises
from 0 V to VDD in 1 ns and 10 ns peak at 0.26 mA of anode current or less
at both corners. No edge from 1.5 V to +16 V or less, or to -12 V or more,
fires either SCR, nothing fires through 10 kohm, and every SCR that fired
has turned off 10 us after the return. The -50 V, 1 ns edge through 50 ohm
at ff_hot, which latched scr_up at 32 mA before the powered guard, no longer
fires it. Eleven of the 160 simulations did not finish, and those cases are
not claimed: the eight 0.1 ns rail edges (not finished within 5 minutes, the
step being held to 10 ps for the whole run), and the +50 V edges through 50
ohm at ff_hot with 10 ns, 100 ns and 1 us rise times, which stop with
'timestep too small' (before the guard scr_down fired and turned off on the
10 ns and 1 us ones). The 0.1 ns rail edges are covered by the hot_plug bench
(section 4.3), where a 0.1 ns fall after a slow rise latches scr_up at ss_hot
and ff_hot. With the supply up, the rail diodes hold the pad between about
VSS - 1.2 V and VDD + 5.4 V, so VDD minus the pad never reaches the 10.9 V
trigger of scr_up. The SCRs that fire are set off by the displacement current
of a 1 ns edge or by the current that a 30 or 50 V source forces through the
forward diode of scr_up. A fired scr_down always turns off, because 2.7 V is
below its least on-voltage.

5 Layout
========

5.1 Figures
-----------

input_core is drawn by layout/input_core.tcl from the PDK's device
generators and signed off on its own (signoff/input_core.toml, commit
5fc1d50, SIGNOFF PASS). Its figures are listed below.

============================================= ====================================
Figure                                        Value
============================================= ====================================
Area, 185.93 x 91.0 um                        16920 um2
Extracted wiring capacitance                  507 fF
DRC, KLayout deck and Magic                   no violation
LVS against the schematic                     match, 6 ports
R_ser, drawn and in the schematic             41.84 kohm at tt
THD of the core alone, 10 pF, worst corner    -85.9 dB at ss_hot (limit -70 dB)
============================================= ====================================

The input pair is one 20-finger device in its own n-well, tied to the tail,
with its fingers in two-finger groups A B B A A B B A between dummies. The
NMOS mirror is interdigitated D O O D between dummies. R_ser is eight
res_high_po strips of 1.41 x 21.5 um in series, and the schematic carries the
same eight strips, because each joint adds an end contact of 0.28 kohm that
one long strip would not have. Cc is three MIM units of 30 x 26.68 um.

The simulated netlist is written from Magic's extraction by
layout/extracted.tcl. Magic extracts the 11 V clamp diodes without the
rs_int=0 of the schematic, so it is set on the extracted netlist, with
perim=0 on D_dn as in the schematic (doc/failures.rst, 1.1 and 1.2). Magic
also counts the metal3-to-metal4 overlap inside each MIM unit as wiring
between its plates, which the top plate shields on silicon. A lone kit unit
of each size is extracted with the same settings, and its plate
capacitance, 70.3 fF for a 30 x 26.68 um unit and 10.4 fF for C_f, is taken
off each unit (doc/failures.rst, 1.22). The wiring figure above is after that
correction, and Magic reports 729 fF before it.

.. image:: input_core_layout.png
   :alt: layout of input_core

5.2 Ports
---------

Every port is on the cell boundary, so that the pad ring can reach it. The
table gives their places in the cell's coordinates, in um.

====== ============ ======== =============================================
Port   Edge         Layer    Place
====== ============ ======== =============================================
pad    left         metal3   x = -40, y = 67.25, 0.8 um wide
vbp    top          metal3   x = 54, y = 85.5, 0.8 um wide
fb     top          metal3   x = 58, y = 85.5, 0.8 um wide
out    top          metal3   x = 62, y = 85.5, 0.8 um wide
vdd    top strap    metal4   y = 83.5 to 85.5, full width
vss    bottom strap metal4   y = -5.5 to -3.5, full width
====== ============ ======== =============================================

fb and out are side by side because the level above joins them. The vbp, fb
and out wires pass under the vdd strap to the edge. Each strap is joined to
the rails below it at two places by 3 x 3 arrays of via2 and via3.

5.3 Protection-path currents
----------------------------

Every via on the protection path is an array of 2 x 2 cuts: the via1 and
via2 at each end of R_ser, the via1 and via2 on the anode of D_up and the
cathode of D_dn, the via1 of their ring ties to vdd and vss, the via3 and
via2 on the plates of C_f, and the via2 from in_int to the input pair's
gates. The pad pin is the metal3 wire itself. The four HBM benches print the
peak current of each path over the 5 us run, and the table gives the largest
over the four modes and five corners with the mode and corner. The kit's
ratings are DC averages at a junction temperature of 90 C, from the
technology LEF of the PDK's sky130_fd_sc_hd library: 0.29 mA a cut for via1,
0.48 mA for via2 and via3, 2.8 mA/um for metal1 and metal2 and 6.8 mA/um for
metal3 and metal4. The kit gives no pulse rating.

================================== ================ ============================= ===============
Path                               Vias (cuts)      Peak current, mA              DC rating, mA
================================== ================ ============================= ===============
Pad pin and pad end of R_ser       via2 4, via1 4   3.92 (ND, ss_cold)            1.16 (via1)
Pad end of R_ser, resistive part   via2 4, via1 4   0.90 (PS, ff_cold)            1.16 (via1)
in_int end of R_ser                via1 4, via2 4   0.23 (PS, ff_cold)            1.16 (via1)
D_up and its n-well tie to vdd     via1 4, via2 4   0.89 (PD, ss_hot)             1.16 (via1)
D_dn and its ring tie to vss       via1 4, via2 4   0.042 (PD, ss_hot)            1.16 (via1)
C_f                                via3 4, via2 4   0.63 (PD, ss_hot)             1.92 (via2, via3)
================================== ================ ============================= ===============

The peak at the pad end of R_ser comes from the substrate capacitance of the
first strip (1.8 fF at tt) as the pad falls when an SCR snaps back. A rerun of
the ss_cold hbm_nd deck of the same run with one measure added holds it
above 1.16 mA for 1.3 ps in all. The resistive current of the strip stays
under the rating at every corner. The wires on these paths are 0.8 um of
metal3 or metal4 (5.4 mA), and the ring ties 0.8 um of metal1 or 0.7 um of
metal2 (2.2 and 2.0 mA), so no wire is loaded beyond its rating.

6 Real-number model
===================

6.1 Use
-------

model/delta_guard.sv is an event-driven real-number SystemVerilog model of
the whole input for system simulation, with the pins of section 1.2 as real
ports. The pad is driven by a Thevenin source whose voltage is a straight
segment, and each real output is a straight segment too, so the model adds
the ports below to those pins.

========================= ========== =============================================
Port                      Type       Function
========================= ========== =============================================
pad                       in real    open-circuit voltage of the pad's source, V
pad_slope                 in real    its slope until its next change, V/s
pad_rs                    in real    resistance of that source, ohm
pad_v, pad_v_slope        out real   pad voltage, V, and its slope, V/s
pad_i, pad_i_slope        out real   current into the pad, A, and its slope, A/s
out, out_slope            out real   follower output, V, and its slope, V/s
vdd, vss                  in real    rail voltages, V
ibias                     in real    reference current, A
scr_down_on, scr_up_on    out logic  each SCR's state
settled                   out real   lagging copy of VDD in supply_sense, V
========================= ========== =============================================

A driver writes pad and pad_slope together at the start of each segment. The
model takes a point at every change of an input and whenever its state needs
one, and does nothing while the input is steady. At each point it writes
every real output with its slope on the chord to the next point, so a reader
that samples out at time t takes out + out_slope (t - t0), where t0 is the
time of the last change of out or out_slope. Between points that reading
stays within tolerance_v (10 uV) of the model's state. Read without its
slope, out is stale by up to the slope times the spacing of the points,
which is some 10 mV on a 10 kHz sine of 2.4 V.

Inside the rails the pad, IN_INT and the two states of the follower obey a
linear system once the transfer is replaced by its tangent, and that system
is solved exactly over any interval. A new tangent is taken where the
transfer leaves the old one by tolerance_v. A slewing follower is solved
exactly too. A segment whose transients have died out is a straight line and
needs a point only where it ends, so a settled ramp costs one point. Beyond
the rails, or with an SCR on, the model steps with backward Euler and Newton.
Each step is checked against two half steps, and its midpoint against the
chord, within tolerance_v, and each stepped point is taken one step ahead so
that its chord is known. Every parameter is one physical quantity, with the
tt figures of section 6.2 as defaults.

The model runs under Icarus Verilog (iverilog -g2012) and as a Verilator
binary (verilator --binary --timing), which runs the sine of section 6.3 60
to 130 times faster than Icarus. `make model-check` runs the testbench
tests/model_tb.sv in both.

The follower's loop gain is wu (1 + s/wz) / (s (1 + s/wp)). Its DC transfer
is the line through the offset with the gain and a curvature about 1.5 V,
with a rounded floor out_low_v above VSS. Above the input range the DC level
is the supply, but the output gets there only slowly: past the knee
(rise_limit_at_v) the tail PMOS leaves saturation, and the rising rate is
limited to two exponentials of out times tanh of the drive. The integrator
slews at slew_rise and slew_fall, and while it slews it also takes a share of
every move of IN_INT (slew_rise_coupling, slew_fall_coupling), because the
tail of the input pair follows IN_INT and passes its charge into Cc. A
falling output therefore moves near 16 V/us for its first 15 ns at tt before
it settles to 9 V/us.

Each SCR diode is three paths in parallel, each a junction behind a series
resistance: the bare junction to the rail, and two fitted paths behind the
well resistances, which stand for the well junction and the trigger NMOS. The
two fitted paths are shapes, not device values. An SCR diode carries no
reverse current in the model, because the leakage law holds the pad's
reverse currents. Each clamp diode is one junction. supply_sense is a
first-order lag of VDD (sense_tau_s). While settled is below
sense_on_fraction of VDD, an edge as fast as 1.2 V/ns fires scr_up at its
ramp trigger (scr_up_ramp_trigger_v). Otherwise each SCR fires at its DC
trigger. Its rails are ideal sources.

6.2 Parameters by corner
------------------------

The model bench (`model` in signoff/delta_guard.toml) runs the block benches
at each corner and fits the parameters below, which it writes into its run
folder as model_params.svh. The transfer comes from a ramp of the pad at
0.35 V/ms from 1 V below VSS to 1 V above VDD through a stiff source. Below
the knee the line, curvature and floor are fitted to the rows where IN_INT
follows the pad, and past it the rise limit is fitted to the bench's own
rate of rise of out. A DC sweep is not used, because above the input range
its solution jumps to VDD at an IN_INT of 4.25 to 4.87 V (tt, ss_hot and
ff_cold), while the output of a ramp bends over near 4.5 V, and the ramp is
what the pad sees. The slew rates and their shares come from a 0.5 to 2.5 V
step, fitted by running the model's own follower on the bench's pad so that
it passes 25 and 75 % of each edge when the transistors do. The loop comes
from the Tian loop gain, fitted over a decade below to three times the
crossing. The diodes are fitted from 1 uA to 100 mA (SCR diodes, scr_up with
VDD up and its guard driven by supply_sense) and 0.1 to 100 uA (clamp). No
parameter is taken from the waveforms that judge the model. The table gives
the model bench runs of commit 51b34bf at each corner, with input_core
extracted.

========================================= ========== ========== ========== ========== ==========
Parameter                                 tt         ss_cold    ss_hot     ff_cold    ff_hot
========================================= ========== ========== ========== ========== ==========
offset_v at 1.5 V, uV                     1.5        26.6       41.2       3.9        -1.8
gain                                      0.999988   0.999969   0.999936   0.999990   0.999979
curvature, 1/V2                           1.16e-05   1.60e-05   4.06e-05   8.66e-06   2.10e-05
out_low_v, mV                             25.3       17.4       52.3       16.3       50.7
knee_low_v, mV                            16.1       11.5       26.4       11.6       27.2
rise_limit_at_v, V                        4.254      3.515      3.987      4.619      5.114
rise_wall_rate, V/ms                      142.9      186.3      20.0       478.2      40.3
rise_wall_v, mV                           7.90       6.00       2.59       3.84       14.92
rise_tail_rate, V/ms                      7.56       9.70       0.47       136.06     0.98
rise_tail_v, mV                           45.9       35.0       171.3      24.0       132.4
rise_drive_v, mV                          37.3       30.7       1.3        160.4      27.8
loop_unity_hz, MHz                        10.70      11.11      7.63       14.92      10.08
loop_pole_hz, MHz                         8.03       2.24       6.74       8.98       10.84
loop_zero_hz, MHz                         11.26      2.35       9.29       12.29      26.23
slew_rise, V/us                           7.75       6.81       6.95       8.91       9.01
slew_fall, V/us                           8.93       8.38       8.52       10.50      10.51
slew_rise_coupling                        0.0210     0.0384     0.0322     0.0310     0.0192
slew_fall_coupling                        0.0734     0.0535     0.0578     0.0805     0.0842
r_series_ohm, kohm                        41.8       45.9       50.0       35.0       38.1
c_pad_f, pF                               0.403      0.423      0.429      0.376      0.381
c_int_f, pF                               0.331      0.368      0.370      0.295      0.297
leak_floor_a, pA                          39.6       41.2       41.2       36.6       36.6
leak_floor_s, pA/V                        49.3       49.4       49.4       49.4       49.4
leak_hot_a (125 C), pA                    -694       -453       -453       -1131      -1131
leak_hot_s (125 C), pA/V                  63.4       34.7       34.7       122.2      122.2
leak_activation_ev                        0.604      0.650      0.650      0.567      0.567
vss_diode_is_a                            1.3e-15    3.5e-20    4.7e-11    3.6e-20    4.7e-11
vss_diode_n                               1.363      1.363      1.363      1.364      1.363
vss_diode_rs_ohm                          0.00       0.00       0.00       0.00       0.00
vss_diode_well_is_a                       1.6e-13    2.4e-16    1.9e-10    3.0e-18    2.4e-10
vss_diode_well_n                          1.166      1.269      1.094      1.192      1.105
vss_diode_well_ohm                        879        851        1095       2761       1053
vss_diode_trigger_is_a                    3.1e-11    4.2e-16    9.2e-10    3.3e-15    2.5e-09
vss_diode_trigger_n                       2.071      1.381      2.272      1.339      2.343
vss_diode_trigger_ohm                     26542      6315       13117      1010       25863
vdd_diode_is_a                            1.0e-15    4.6e-20    5.0e-11    5.1e-20    5.0e-11
vdd_diode_n                               1.354      1.371      1.368      1.375      1.368
vdd_diode_rs_ohm                          6.07       5.97       5.97       5.96       5.97
vdd_diode_well_is_a                       4.5e-13    7.8e-16    2.9e-10    1.9e-18    3.8e-10
vdd_diode_well_n                          1.202      1.290      1.090      1.000      1.102
vdd_diode_well_ohm                        383        330        647        1811       558
vdd_diode_trigger_is_a                    8.4e-10    2.1e-11    6.3e-10    6.5e-14    2.1e-09
vdd_diode_trigger_n                       3.221      3.249      1.633      1.538      1.811
vdd_diode_trigger_ohm                     300        3448       1788       339        1777
clamp_up_is_a                             7.8e-16    2.2e-20    3.4e-11    2.2e-20    3.4e-11
clamp_up_n                                1.363      1.363      1.363      1.363      1.363
clamp_down_is_a                           5.4e-15    3.4e-19    2.2e-11    3.4e-19    2.2e-11
clamp_down_n                              1.077      1.077      1.077      1.077      1.077
scr_down_trigger_v                        10.90      10.94      10.82      10.94      10.82
scr_down_holding_v                        3.204      3.182      3.188      3.182      3.188
scr_down_holding_a, mA                    1.26       1.78       0.71       1.78       0.71
scr_down_on_ohm                           1.17       1.08       1.32       1.08       1.32
scr_up_ramp_trigger_v                     5.885      5.886      4.573      6.631      5.244
sense_tau_s, us                           5.53       6.63       7.25       4.19       4.58
sense_on_fraction                         0.748      0.695      0.757      0.749      0.803
========================================= ========== ========== ========== ========== ==========

The diode saturation currents are taken at the corner's temperature
(extract_temp_c) and scale with temp_c by the junction law. The leakage is a
floor plus a part taken at 125 C that scales with the activation energy. The
SCR diode curves are fitted within 0.15 mV and the clamp diodes within
0.01 mV. Below its knee the transfer is fitted within 1.4 to 3.0 mV (at the
floor), and the rise limit, integrated on the transfer bench from its knee,
follows that bench within 2.8 to 7.4 mV.

6.3 Range of validity and speed
-------------------------------

The model bench compares the model with the transistors on five stimuli
through 10 kohm into 10 pF: the 0.3 to 2.7 V ramp of the specification
(row model_agreement), two periods of a 10 kHz sine from 0.3 to 2.7 V, a
0.5 to 2.5 V step with 1 ns edges held 10 us, and 10 ms ramps from 2.7 V to
1 V above VDD and from 0.3 V to 1 V below VSS. The model's output is read on
its chords. Each figure below is the largest difference over its window.
The pad current is compared where the transistors carry more than 1 uA. The
figures come from the same runs as section 6.2, under Icarus.

========================================= ======= ======= ======= ======= ======= =====
Figure                                    tt      ss_cold ss_hot  ff_cold ff_hot  limit
========================================= ======= ======= ======= ======= ======= =====
0.3 to 2.7 V ramp, mV                     0.064   0.064   0.117   0.055   0.088   1
10 kHz sine, mV                           0.030   0.048   0.066   0.025   0.049   0.1
step, first 1 us after an edge, mV        36.3    24.1    33.4    34.4    44.7    50
step, from 1 us after an edge, mV         0.0056  0.0055  0.0039  0.0047  0.0045  1
out to 1 V above VDD, mV                  3.9     3.0     5.9     2.4     6.9     20
out to 1 V below VSS, mV                  2.1     1.4     3.3     1.4     3.3     20
pad current above VDD, %                  0.14    0.22    0.06    0.08    0.14    2
pad current below VSS, %                  0.07    0.27    0.12    0.30    0.26    2
========================================= ======= ======= ======= ======= ======= =====

The model holds every figure at every corner. The closest is the step while
slewing at ff_hot, where the transistors overshoot by some 35 mV at the end
of a rise and the model does not. On the sine at ss_hot a second harmonic in
quadrature of about 39 uV is left, a delay that grows by about 0.86 ns a
volt of input.

The speed record (runs/model_speed.txt, `make model-speed`, commit df788cc)
times the model at its defaults against ngspice on the transistors at the
40 ns step of the sine bench, each one process on one thread, with the
corner's parameters from its model bench. The Verilator binary's build
(17 to 22 s a corner) is not in its time.

========================================= ======= ======= ======= ======= =======
Run, seconds                              tt      ss_cold ss_hot  ff_cold ff_hot
========================================= ======= ======= ======= ======= =======
10 ms sine, transistors                   98.5    85.3    104.1   88.7    92.5
10 ms sine, model under Icarus            56.2    57.3    50.9    53.2    56.2
10 ms sine, model under Verilator         0.92    0.44    0.53    0.46    0.51
Two 10 ms ramps beyond the rails, trans.  1.16    1.12    1.27    1.19    1.07
Same, model under Icarus                  0.67    0.68    0.85    0.74    0.69
Same, model under Verilator               0.011   0.011   0.017   0.015   0.016
========================================= ======= ======= ======= ======= =======

Under Verilator the model runs the sine 107 to 197 times faster than the
transistors (107 at tt, 180 to 197 at the other corners), short of the
thousandfold goal, and the ramps beyond the rails 68 to 109 times faster.
Under Icarus it is 1.5 to 2 times faster on both. Over the 10 ms of the sine
the Verilator run stays within 0.025 to 0.066 mV of the transistors. Most of
its 80000 to 119000 points are the source's own chords, 800 a period, each
of which starts a new segment, and most of its time goes into the
exponential and trigonometric functions of each segment.

7 Limitations
=============

- The SCRs are schematic. Their figures rest on the assumptions of
  section 4.4 and must be confirmed on the drawn pad ring by TLP.
- The n-well to substrate diode of scr_down is stood in for by a pd2nw_11v0
  diode, because the sign-off flow cannot call the kit's n-well diode
  (signoff/pending, scr_well_diode). The input pair's own n-well has no well
  diode in the extracted netlist for the same reason.
- Offset mismatch is given as a sigma from 30 samples at tt, ss_cold and
  ss_hot. The model holds the systematic offset only.
- The model has ideal rails, so it does not show an HBM event with floating
  rails or a rail that moves. It fires scr_up at its ramp trigger only on
  edges of 1.2 V/ns or faster while settled lags VDD, and at its DC trigger
  otherwise; triggers on edges between these were not characterized.
- The model does not form the overshoot of some 35 mV at the end of a rising
  slew, nor a delay that grows with the input level (section 6.3). Above
  the input range it steps, so a steady pad there still costs a point each
  time its step doubles.
- Under Verilator the model runs a 10 kHz sine 107 to 197 times faster than
  the transistors, not the thousandfold of its goal (section 6.3).
- On a powered chip a 0.1 ns fall of the pad from VDD through 50 ohm, after a
  slow rise, fires scr_up and latches it at 125 C: 15.1 mA at ss_hot and
  32.3 mA at ff_hot (hot_plug, signoff/pending). A pad source of 5 kohm or
  more cannot hold it. 1 ns edges fire nothing at any corner.
- For 5.9 to 10.3 us after a supply step the powered guard of scr_up is off
  (live_time), and a fast pad fall in that time meets the coupling of the
  design before the guard. Supply ramps faster than 1 us were not run.
- The greatest source resistance that can hold scr_up on the powered chip,
  with its shunts on, was not measured.
- The n-well shunt of the guard lowers the DC trigger of scr_up while
  powered; an ideal 50 ohm shunt gave 10.43 to 10.47 V in the design review.
  With the supply up the rail diodes keep VDD minus the pad near 6.7 V or
  less, and the powered DC trigger of the drawn sizes was not run.
- Antenna and density rules were not run on input_core.

..
   ----------------------------------------------------------------------------
   design_review.rst    design review findings of delta-guard
   ----------------------------------------------------------------------------

=======================
1 Design review results
=======================

The plan went through an independent review before design work. Each finding
below is a failing case worked through the plan, with the fix that the design
now carries and the bench or test that exercises it. Findings 14 and 15 come
from a second review of the plan and were checked by simulation during the
first design. Findings 16 to 22 come from a review of the first design on its
schematic (section 3), and findings 26 to 32 from a review of the signed-off
design on its extracted core (section 4). Findings 23 to 25 concern operation
on a powered chip and are not in these tables yet. No limit of the
specification was eased by any fix.

The table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench or test
   * - 1
     - ND at -2 kV: the reverse diode of scr_down pulls VSS down through the
       1 nF until scr_up fires near 11 V, so VSS stays near -9.5 V and the
       pair sees 7.4 to 9.4 V gate to drain late in the pulse. PS leaves VDD
       near +9.5 V the same way.
     - high
     - The trigger gate of scr_up is tied to the pad through about 100 kohm
       and to VDD through about 25 fF of MIM, so a fast VDD-to-pad rise fires
       it early and the two SCRs empty the decoupling. The DC trigger is
       unchanged.
     - hbm_ps, hbm_nd (rails_late_v printed), power_up
   * - 2
     - PS late in the pulse: with VDD left charged and no reference current,
       vbp follows VDD and the tail and load PMOS see 7.5 to 9 V, which a
       figure taken over the input pair alone does not show.
     - high
     - The locked figure covers both input gates against source, drain, bulk,
       VDD and VSS. Every other transistor of follower and bias_mirror is
       reported as oxide_all_late_v beside rails_late_v.
     - all four HBM benches
   * - 3
     - Powered at 5.5 V with both SCRs on, VDD reaches VSS through scr_up, the
       pad and scr_down. That path holds above about twice the holding
       voltage, which the supply exceeds for the reference's devices
       (section 5.3 of the reference).
     - high
     - The least on-voltage of each SCR is set to 3.0 to 3.5 V at 125 C, so
       the series path needs more than 6 V to hold.
     - recovery (both SCRs started on), scr_down_iv, scr_up_iv
   * - 4
     - The locked recovery rows cannot fire an SCR (the other SCR sees at most
       6.5 V), so they pass by construction, and a holding-current rule is not
       a turn-off test.
     - medium
     - Turn-off is judged by the load line on the 125 C curve:
       V(I) + 10 kohm x I > 5.2 V for scr_up and > 2.7 V for scr_down past the
       trigger.
     - recovery (each SCR started on, both source levels)
   * - 5
     - Cold, a bounded multiplication acting on kit leakage (about 1e-18 A)
       never reaches the milliamperes that fire the SCR, so the trigger moves
       to the kit junction breakdown. A linear .dc also steps 1 mA at a time.
     - medium
     - The core carries a smooth breakdown current of its own with its own
       temperature law. The I-V is taken at log-spaced forced currents, and
       the trigger also on a transient ramp.
     - scr_down_iv, scr_up_iv (trigger_v, trigger_ramp_v)
   * - 6
     - The 7 V late limit rests on the holding current, which the plan chose
       freely. The reference's devices imply 3.5 to 5 mA, which would leave
       more than 7 V in ND.
     - medium
     - Holding voltage and current follow from the well and substrate
       resistors and the spacing written in the SCR subcircuits, and are
       stated as model assumptions.
     - scr_down_iv, scr_up_iv; make hbm-sensitivity repeats the HBM
       benches at 5 mA
   * - 7
     - ngspice counts a source current into its + node, so
       Im(I)/(2 pi f) reads about -1.1 pF and a lone maximum passes any
       design.
     - high
     - C = -Im(i(Vpad))/(2 pi f), and a value of 0 or less fails the bench.
     - pad_cap; known-answer deck on a 1 pF MIM in the unit tests
   * - 8
     - At the slow corners the kit raises MIM and junction capacitance by 13
       to 21 %, so a 1.1 pF typical budget reaches 1.23 pF, and cutting C_f
       instead drops the HBM time constant under 10 ns.
     - high
     - Budget of 1.0 pF at typical. The time constant is carried by R_ser of
       about 40 kohm with about 0.33 pF on IN_INT.
     - pad_cap and the HBM benches at every corner
   * - 9
     - The pair's gate capacitance couples fb onto IN_INT behind 10 kohm plus
       R_ser, a doublet that costs about 6 % of loop gain and 5 degrees. A
       fixed vbp would also move the tail current from 6 to 100 uA over
       corners.
     - medium
     - Target of 9 MHz at typical. The loop bench feeds the pad through
       10 kohm with the SCRs present and takes vbp from bias_mirror.
     - loop at every corner
   * - 10
     - -70 dB of 1.2 V is 0.38 mV, under the default reltol, fourier's
       interpolation on 1 us steps errs by 0.59 mV, and the default nfreqs
       stops at the 9th harmonic.
     - medium
     - Last of at least three periods, tmax of 20 ns or less, tightened
       reltol, nfreqs 11.
     - thd; twin deck with a linear kit RC reads -100 dB or lower
   * - 11
     - out and fb are separate pins of input_core, so LVS passes an open-loop
       amplifier and an unstrapped instance rails its output.
     - medium
     - Kept, so that the extracted loop can be broken in a bench. The pins
       are placed side by side and delta_guard always joins them.
     - ramp and thd through delta_guard; LVS of input_core once drawn
   * - 12
     - The plan's HBM arithmetic used 1.33 A and a trigger at 10 ns. The
       100 pF in series with the 1 nF gives 91 pF, 1.2 A and a trigger 10.9
       to 12.6 ns in.
     - low
     - Figures corrected.
     - none needed
   * - 13
     - A 50 um2 pair and 20 um2 mirror give an offset sigma of about 2.9 mV
       against the 3 mV stretch row.
     - low
     - Pair of at least 100 um2 a device, mirror of at least 50 um2.
     - offset, 30 mismatch samples
   * - 14
     - PS: the 1 nF reaches about 9.5 V when scr_down fires, and scr_up then
       holds VDD at the pad plus its on-voltage, above 7 V for over 100 ns.
       The bias NMOS, the output PMOS and the fb gate (held low by OUT) then
       see more than 7 V, which only oxide_all_late_v shows.
     - high
     - See section 2.
     - hbm_ps (oxide_late_v, oxide_all_late_v, rails_late_v)
   * - 15
     - An SCR core whose pnp and npn loop gain exceeds one saturates its
       middle junction and holds near 1 V plus I x R. Reaching 3 V at 2.5 mA
       would take 800 ohm and drop 960 V at 1.2 A, so both SCRs in series
       would latch across the 5.5 V supply.
     - high
     - See section 2.
     - scr_down_iv, scr_up_iv (holding_v), recovery (both SCRs started on)

==============================
2 Fixes from the second review
==============================

Finding 14 held on the schematic. At tt the PS discharge charged the 1 nF
through the forward diode of scr_up to 7.4 V at 10 ns and 9.8 V when scr_down
fired at 12 ns, and VDD stayed above 7 V for about 290 ns. The locked figure
oxide_late_v read 9.7 V (fb gate to VDD), and oxide_all_late_v 9.7 V on the
second-stage NMOS. A local supply limiter for the buffer, as first suggested,
cannot help the locked figure, because that figure holds the gates against the
VDD rail itself. The forward diode of scr_up instead has a 6 ohm ballast in its
well path, so the pad rises above VDD by the ballast drop and scr_down fires
near 7 ns while the rails are near 4 V. The HBM benches at all five corners then
give at most 4.9 V for oxide_late_v in PS and 6.2 V for oxide_all_late_v in any
mode.

Finding 15 held for a core with a loop gain above one. The core multiplies the
pnp and npn transport currents by a smooth avalanche factor of the
blocking-junction voltage, and their base transport factors (0.3 and 0.3 from
the 13.1 um spacing) keep the unmultiplied loop gain below one. Conduction is
therefore held only while the blocking junction stays reverse-biased near 2 V,
which sets the least on-voltage at 3.18 to 3.20 V over all five corners. The
recovery bench starts each SCR, and both in series, in the on state at 5.5 V
and 125 C, and the pad and supply currents return to idle within 10 us.

The record of make hbm-sensitivity (runs/hbm_sensitivity.txt) confirms
finding 6. With the emitter shunts cut from 500 to 135 ohm the holding current
is 5.0 mA at tt, and HBM ND then leaves 7.0 to 8.4 V on the input gate oxide
after 10 ns at four of the five corners, against 4.4 to 5.9 V with the drawn
shunts. The holding current of the model must therefore stay below 2.5 mA,
which is an assumption of the model.

===============================
3 Review of the first schematic
===============================

The first complete schematic was reviewed by simulation at every corner and
at the range crossings. The table lists each case with its fix and the run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench or run
   * - 16
     - At -40 C the scr_down kick with the pad driven from 0.3 V peaked at
       0.032 to 0.034 mA of anode current, below the holding current, so the
       started-on case never started the SCR cold. The started-on rows ran at
       125 C only.
     - medium
     - Each kick now adds a 10 mA pad current of the same 90 ns that
       forward-biases the kicked SCR, and the kick for both SCRs drives each
       base with 10 mA. The started-on rows run at -40 C and 125 C at each
       process, and every peak anode current must reach 2.5 mA, the top of
       the holding-current range. The least peak is 3.5 mA (both SCRs, scr_up,
       pad from 0.3 V, ss at -40 C, extracted run of commit 729dee1).
     - recovery, rows recovery_on_* at -40 C and 125 C
   * - 17
     - After 1.5 us of HBM PS the anode diode current of scr_down changed sign
       at every time step under trapezoidal integration.
     - low
     - Gear integration in the four HBM benches. The oxide figures moved by
       1 mV or less at tt.
     - hbm_ps, hbm_ns, hbm_pd, hbm_nd
   * - 18
     - The PS late figures rest on the 6 ohm forward-path ballast of scr_up,
       which is not drawn. Below about 3 ohm VDD is left above 7 V after
       10 ns.
     - high
     - The window was swept at tt and ff_cold in PS and PD. Every row holds
       from 3 ohm to at least 100 ohm, and at 2.5 ohm the worst transistor of
       the buffer sees 7.01 to 7.05 V after 10 ns. The pad ring must draw
       the ballast at 3 to 100 ohm.
     - make ballast-window (runs/ballast_window.txt)
   * - 19
     - A fired SCR holds about 0.75 mA at 3.2 V, so at 5.5 V and 125 C it
       stays on from a pad source under about 3.2 kohm.
     - high
     - The I-V benches print latch_free_kohm, the greatest (5.5 V - V) / I
       past the trigger, and own rows hold it at 5 kohm or less at the hot
       corners. It reads 3.27 kohm for both SCRs.
     - scr_down_iv, scr_up_iv (rows scr_down_latch_free, scr_up_latch_free)
   * - 20
     - The open row on the missing n-well/p-sub diode said more than was
       seen.
     - low
     - The row now states that the sign-off netlister renames only kit
       model names, that the combined library lacks the diode, and that a
       renamed copy would not follow the corners. The failure log notes the
       missing well diode of the input pair's n-well.
     - signoff/pending (scr_well_diode)
   * - 21
     - At ss with low passives and -40 C the scr_up ramp trigger reached
       6.94 V against 7 V, and HBM ND left 6.21 V after 10 ns.
     - medium
     - Both cases are listed in the README with the other crossing figures.
       No row is missed at any crossing.
     - make crossings (runs/crossings.txt)
   * - 22
     - The README gave several figures in one cell without the run that
       made them, called every device a 5 V device and gave the holding
       current of the sensitivity run as 5 mA.
     - low
     - One figure a cell, each with its run and view. The device list names
       the 11 V diodes, res_high_po and the MIM capacitors. The sensitivity
       run sets 3.2 to 7.1 mA by corner.
     - README

===================================
4 Review of the signed-off design
===================================

The signed-off design was reviewed on its extracted core, its layout and its
documents. Figures after a fix come from the sign-off run of commit 5fc1d50,
with input_core extracted. The table lists each case with its fix and the run
or check that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench or check
   * - 26
     - R_ser was drawn as eight 21.5 um strips, 41.84 kohm at tt, while the
       schematic had one 172 um strip of 39.89 kohm. Each joint adds an end
       contact, and LVS adds the lengths, so it could not see the
       difference. R_ser x C_int read 19.0 ns at ss_hot against 20 ns.
     - medium
     - The schematic has the eight strips that are drawn. With the
       extraction of finding 28, R_ser x C_int is 10.3 ns (ff_cold) to
       18.5 ns (ss_hot).
     - LVS of input_core, rows int_time_constant_min and
       int_time_constant_max (model bench)
   * - 27
     - Every via on the protection path was a single cut (pad pin, both ends
       of R_ser, both clamp diodes and their ring ties), so one open cut
       removed a clamp or opened the input.
     - medium
     - Arrays of 2 x 2 cuts at each of them, at the other in_int vias and at
       the C_f and guard-ring ties. The HBM benches print the peak current of
       each path, which the datasheet (section 5.3) sets against the kit's
       via and metal ratings.
     - hbm_ps, hbm_ns, hbm_pd, hbm_nd; DRC and LVS of input_core
   * - 28
     - Magic counted the metal3-to-metal4 overlap of each MIM unit as
       wiring between its plates, 221 of the 704 fF reported, so Cc was
       simulated 4 % large and the unity-gain frequency read about 3 % low.
     - medium
     - layout/mim_units.tcl extracts a lone kit unit of each size, and
       layout/extracted.tcl takes its plate capacitance off each unit. Wiring
       is 507 fF with the via arrays and straps, and the loop gives 6.86 to
       12.94 MHz and 71.1 to 92.3 deg.
     - tests/test_extracted.tcl (make unit), rows ugb and phase_margin
   * - 29
     - The comments on perim=0 put the dropped sidewall of the 11 V diodes
       below 1e-20 F. The kit takes perim in um, so it is 1.4 fF and 5.8 pA at
       125 C for D_dn.
     - low
     - Every such comment gives the computed size (ip/input_core.spice,
       ip/scr_down.spice, ip/scr_up.spice, layout/extracted.tcl, failure
       note 1.2).
     - none needed
   * - 30
     - Only pad was on the edge of input_core. vdd, vss and vbp were small
       squares inside, and vbp could be reached only from metal4.
     - low
     - pad is on the left edge and vbp, fb and out on the top edge, all on
       metal3. vdd and vss are metal4 straps along the top and bottom edges.
     - LVS of input_core (ports), doc/input_core_layout.png
   * - 31
     - The README no longer opened with the block diagram and the table of
       results.
     - low
     - Restored, with the worst corner of every row of the specification
       and the run that made it.
     - README
   * - 32
     - Offset and THD with mismatch were run at tt only, while the
       specification's corners come with mismatch.
     - medium
     - Rows of the project's own at ss_cold and ss_hot: offset sigma of 30
       samples at most 3 mV (2.37 mV at ss_cold) and THD of every one of 5
       samples at most -70 dB (-85.7 dB at ss_hot).
     - offset and thd (rows offset_sigma_slow, thd_mismatch_slow)

=====================================
5 Review of the powered-latch design
=====================================

The review of the signed-off design found that a powered pad driven between
the rails can latch scr_up, and a plan for a supply-gated guard was reviewed
with ideal stand-ins (cases 33 to 40 of that review). The table gives each
case with what the design now does and the bench that covers it. Figures come
from the sign-off run of commit 4b08670 (schematic SCRs, input_core
extracted) unless a failure note is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench or check
   * - 23
     - Powered pad from 0 V to VDD and back through 50 ohm with 1 ns edges
       fired and latched scr_up (38 to 42 mA at tt, ss_cold and ff_hot),
       10 mA through 200 ohm and 2.1 mA through 1 kohm at ff_hot.
     - high
     - supply_sense turns on a p-well and an n-well shunt of scr_up once the
       supply has stood. No emitter of either core reaches 1 mA on any 1 ns
       case at any corner (largest 0.00038 mA).
     - hot_plug, rows hot_plug_r50/r200/r1k_*_above, *_pad, *_idd
   * - 24
     - With 0.1 ns edges scr_down fires on the rise and holds while the
       source is high.
     - high
     - Still so (18 to 37 mA at tt, ss_hot and ff_hot); it turns off, and
       10 us after the last edge pad and supply currents are within 8.3e-8 uA
       of idle.
     - hot_plug, rows hot_plug_r50_fast_pad and _idd
   * - 25
     - The pad-edge claim of datasheet section 4.6 rested on edges from
       1.5 V only, none faster than 1 ns.
     - high
     - The study adds falls from VDD to 0 V and rises from 0 V to VDD at
       1 ns, 10 ns and 0.1 ns; section 4.6 is rewritten from its record and
       names the eleven cases that did not finish.
     - make pad-edges, runs/pad_edges.txt
   * - 33
     - A 0.1 ns fall from VDD fires scr_up through the displacement current
       of its blocking junction, with no coupling at all.
     - high
     - The 100 um p-well shunt and the 40 um n-well shunt hold it at tt,
       ss_cold and ff_cold. At ss_hot and ff_hot it still latches (15.1 and
       32.3 mA), because the 393 ohm in the shunt's gate, which the 0.1 ns
       rise needs to run at all, slows the gate (failure note 1.26). Open.
     - hot_plug, rows hot_plug_r50_fast_fall_pad and _idd (signoff/pending)
   * - 34
     - Residual capacitance on the trigger gate and displacement current at
       the terminals.
     - medium
     - The res_high_po body of the gate resistor is on the p-well; firing is
       judged on the core's emitter currents, not on terminal current.
     - hot_plug (core emitter currents from va/scr.va)
   * - 35
     - The switch-side node of a gated coupling MIM is left near 1 V after a
       fall.
     - medium
     - The coupling MIM is not switched; the shunts hold the wells instead, so
       no such node exists.
     - none needed
   * - 36
     - A p-base shunt driven from settled sees gate drive in ND.
     - medium
     - The shunt gate is pulled to the pad by an NMOS on the early inverse of
       settled while unpowered. HBM ND late stress is 5.89 V at ff_cold (was
       5.83 V), scr_up_ramp_trigger 6.63 V at ff_cold (was 6.59 V).
     - hbm_nd, scr_up_iv (row scr_up_ramp_trigger)
   * - 37
     - Gating the coupling is enough for 1 ns edges with ideal parts.
     - none
     - Confirmed with the shunts in place of a gate switch (case 23).
     - hot_plug
   * - 38
     - A 0.1 ns fall after a slow rise is the case a fast rise hides.
     - high
     - hot_plug has the case r50_fast_fall (10 ns rise, 0.1 ns fall); firing
       is judged on either emitter.
     - hot_plug
   * - 39
     - An n-well shunt alone does not stop the 0.1 ns fall and lowers the
       powered DC trigger to 10.43 to 10.47 V.
     - medium
     - Kept together with the p-well shunt: without it the pnp fired on the
       0.1 ns fall (failure note 1.23). The powered DC trigger of the drawn
       sizes was not run; with the supply up the rail diodes keep VDD minus
       the pad near 6.7 V or less (datasheet section 7).
     - none run
   * - 40
     - A p-well shunt while powered stops the 0.1 ns fall.
     - high
     - Built as an NMOS of 100 um; see case 33 for the hot corners.
     - hot_plug
   * - 41
     - While settled passed the inverter threshold after power-up, the
       driver and pull-down of the shunt gate both conducted, 15 uA from VDD
       into the pad at ss_cold and 125 C.
     - high
     - The pull-down takes an early inverse (unsettled) that falls some
       microseconds before the driver turns on (failure note 1.26). The
       recovery cases that power up carry at most 0.0052 uA of pad current
       after 10 us.
     - recovery, power_up, live_time

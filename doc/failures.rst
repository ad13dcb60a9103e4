..
   ----------------------------------------------------------------------------
   failures.rst    design failures met during development
   ----------------------------------------------------------------------------

=================
1 Design failures
=================

Each entry records a failure that a bench showed during design, its cause and
the fix that the design now carries.

1.1 Kit diode series resistance
-------------------------------

With the 11 V kit diodes on IN_INT, a phantom 6 to 9 uA flowed and the output
sat 0.31 V low. Inside the SCRs a forced 1 nA read 65 uV. The kit divides its
series resistance by an area given in um2, which leaves about 1e-11 ohm and
drowns every other conductance on the node. Every pd2nw_11v0 and pw2nd_11v0
instance is now called with rs_int=0, as the kit's own ESD diode wrappers do.

1.2 Sidewall charge stops a transient
-------------------------------------

The pw2nd, ps2dn, pw2dn and pw2nd_05v5 diodes stop a transient with "timestep
too small" once forward-biased by half their sidewall built-in voltage (0.145 V
for pw2nd). HBM NS stalled at 2.36 ns on the clamp diode D_dn, and HBM ND at
ff_hot at 2.8 ns. These diodes are called with perim=0. The kit takes perim
in um, so the term dropped is not negligible: 8.5e-17 F and 5.8e-17 A (at
30 C) a micrometre for pw2nd. For D_dn (18 um) it is 1.4 fF at 1.5 V and
5.8 pA at 125 C, and for each 64 um n+ strip of the SCRs 5.1 fF and 21 pA
(tt). An earlier note put it below 1e-20 F, which read the perimeter in
metres.

1.3 Parasitic well diodes of the kit
------------------------------------

The p-well/deep-n-well and deep-n-well/p-sub diodes of the kit carry a fixed
series resistance near 1e-12 ohm, so their current reads in microampere steps
and a forward transient needs 100k steps in 20 ns. In HBM ND the deep-n-well
diode of scr_up drained the floating 1 nF from -5.1 V to -6.4 V in 4 us, which
raised the late oxide figure from 5.1 to 6.2 V. The p+/n-well diode of the
11 V family stands in for both junctions, sized for their capacitance. The
n-well/p-sub model of the kit is a bare .model that the sign-off netlister
cannot call from a cell, so the same stand-in serves there.

1.4 Forced-current operating points
-----------------------------------

One operating point for each forced current failed at the snapback (5 of 81
points). The I-V benches now step the current in log-spaced plateaus of one
transient, 20 a decade, built by a control loop. The transient stalled through
the snapback until the step was limited to 10 ns and pnjlim limiting was put
on all three junctions of the core.

1.5 SCR holding point
---------------------

The first core held at 3.64 V and 10 mA, a flat curve. A steep multiplication
law (exponent 20, scale 2.0 V) with base transport of 0.3 and 0.3 from the
13.1 um spacing gives 3.2 V at 0.7 to 1.8 mA. A multiplication temperature
coefficient of 2.1e-3/K offsets the emitter drops. The holding current then sat
at the 0.5 mA edge at 125 C, so the well and p-base resistors were set to
500 ohm with a temperature coefficient of 1.5e-3/K.

1.6 Gate-coupled trigger of scr_up
----------------------------------

On the 1.2 V/ns ramp scr_up fired at 6.84 V at ff_cold, too close to the 7 V
target. The trigger NMOS was widened from 20 to 40 um (6.59 V), at about 2 nA
of off-current at 125 C.

1.7 Latched operating points with a forced pad
----------------------------------------------

With the pad held by a stiff source and 3.5 V across scr_up, the default
operating-point search landed on a latched state (82 mA in pad_cap at 1.5 V).
A DC sweep of the leakage bench latched an SCR at 4 V and 125 C. A forced
voltage above the holding voltage has a second, conducting solution. pad_cap
now finds its operating point by source stepping from zero (noopiter
gminsteps=0), as at power-up, and refuses a pad current above 1 uA. The leakage
bench ramps the pad in a 50 ms transient instead of a DC sweep.

1.8 Follower phase margin and input time constant
-------------------------------------------------

With a 1.0 kohm nulling resistor the phase margin was 62.5 degrees at ff_hot.
It was raised to 1.8 kohm, giving 71 degrees. R_ser times the IN_INT
capacitance was 20.9 ns at ss_hot, so C_f was trimmed from 11 to 10.5 um a side
(19.9 ns at ss_hot, 11.1 ns at ff_cold).

1.9 HBM PS left the rails charged
---------------------------------

In PS the 1 nF charged through the forward diode of scr_up at 1.1 V/ns, so
VDD reached 7.4 V at 10 ns and 9.8 V when scr_down fired at 12 ns. scr_up then
fired through its gate coupling but held VDD above 7 V for about 290 ns. The
fb gate, held near 0 V by OUT, saw 9.7 V against VDD (oxide_late_v, limit 7 V),
and the second-stage NMOS 9.7 V. The forward diode of scr_up now has a 6 ohm
ballast in its well path. The pad then rises above VDD by the ballast drop, so
scr_down fires near 7 ns with the rails near 4 V. oxide_late_v in PS fell to
4.3 to 4.9 V over the corners, with no change in PD, NS or ND.

1.10 Bench faults
-----------------

- A switch that closed the HBM source leaked 2 nA when open (1e12 ohm), which
  lifted the unpowered chip to 7.6 V before the discharge. The 100 pF now
  starts from an initial condition behind a series source that falls to zero
  in 100 ps.
- With trapezoidal integration the recovery bench showed supply current
  flipping by 44 uA every step after the kicks. The recovery and power-up
  benches use Gear integration.
- The first kick that started scr_up was driven from ground, lifted the pad to
  6.3 V and reverse-biased scr_up. It is now driven from the pad.

1.11 No n-well/p-sub diode
--------------------------

The sign-off netlister turns every element whose model name starts with
sky130_fd_pr__ into a subcircuit call, so the bare n-well/p-sub .model of the
kit's ngspice library cannot be called, and the combined model library has no
such diode. A renamed copy would simulate but would not follow the corners,
because its junction multipliers are set in per-corner files. The reverse
diode of scr_down from VSS to the pad is therefore a pd2nw_11v0 stand-in. For
the same reason the n-well of the input pair, which sits on the tail node, has
no well diode to VSS in the schematic, so its junction capacitance (a few tens
of femtofarads on the tail) is missing from the loop and THD benches.

1.12 Generators in batch Magic
------------------------------

In Magic run with -dnull, the first generator call printed "Box tool must be
present" and placed nothing, because no box exists after load. The script
sets a box before the first call. The MIM generator also clamps each side to
30 um without a warning, so Cc (49 x 49 um) is drawn as three units of
30 x 26.68 um with the same area.

1.13 First LVS and DRC of the core
----------------------------------

LVS first found 12 nets against 11, with the inp gates of the pair apart from
in_int, because a via from metal2 to metal3 sat 0.5 um past the end of the
gate bar. It was moved onto the bar. DRC then reported met1 spacing
(m1.3ab) between a via on the D_up n-well ring and the anode metal1, which is
over 3 um wide and needs 0.28 um. The via was moved 0.085 um outward.

1.14 Clamp diodes of the extracted core
---------------------------------------

With the extracted core, pad leakage at 125 C read 27 uA, THD at tt did not
finish in 12 minutes with IN_INT 0.33 V below the pad, and HBM NS did not
finish in 3 minutes. Magic extracts the 11 V clamp diodes without rs_int=0,
so failure 1.1 came back, and D_dn carries its drawn perimeter, so failure 1.2
came back too. layout/extracted.tcl writes the simulated netlist from Magic's
extraction with rs_int=0 on both diodes and perim=0 on D_dn, as in the
schematic. Leakage then reads 1.36 nA at tt and HBM NS finishes in seconds.

1.15 Raw files of the extracted core
------------------------------------

The extracted core splits every transistor into fingers, and each finger adds
three device-internal nodes, so an HBM raw file grew to 266 vectors and
117 MB. The oxide post-processing held every vector as a Tcl list, about
1 GB a run, and one of twenty runs in parallel was killed (hbm_ps at ff_cold).
oxide.tcl now reads the header line by line and keeps only the nets that it
compares, which takes 160 MB and 2 s a run.

1.16 Studies on a changing tree
-------------------------------

A crossing study read ip/ from the working tree while the wire loads were
being removed from it, so its last crossing mixed two schematics. Every study
now runs on a copy of the committed sources and names the commit in its
record.

1.17 Vectors lost between operating points
------------------------------------------

The clamp bench of the model wrote an empty voltage above VDD. Each ngspice
op starts a new plot, and a vector made with let in one plot is not found
after the next op. Every figure is now written before the next operating
point.

1.18 Model slower than the transistors
--------------------------------------

The first cut of the model stepped every 10 ns and ran Newton on the pad and
IN_INT at every step, which took 5.0 s on the ramp against 0.66 s for ngspice.
Inside the rails every clamp diode is reverse biased and the network is
linear, so the model now solves it directly there and runs Newton only beyond
the rails or with an SCR on. Backward Euler tracks a steady ramp with its
exact lag at any step, so the ramp bench runs the model at 100 ns.

1.19 Series resistance from one AC point
----------------------------------------

Three lumped unknowns (C_pad, C_int and R_ser) fitted at 1 MHz put R_ser at
59 kohm against 42 kohm drawn, because the resistor's own distributed
capacitance and the pair's bootstrapped gate do not fit one RC section. R_ser
now comes from the DC drop in the clamp bench, and only the two capacitances
from the AC point. Their time constant is the same either way.

1.20 Model start with the rails beyond a trigger
------------------------------------------------

A model test with the rails 15 V apart fired scr_up at time zero, where the
pad still sat at 0 V, and the on-state then fired scr_down. The model now
takes a DC solution with both SCRs off as its first step, as an operating
point, and the test keeps the other SCR's trigger beyond its rails.

1.21 Series resistor drawn in strips
------------------------------------

R_ser was drawn as eight res_high_po strips of 21.5 um in series while the
schematic had one strip of 172 um. LVS adds the lengths, so it matched, but
each joint adds an end contact of 0.28 kohm, and the drawn resistor is
41.84 kohm at tt against 39.89 kohm for the schematic (+4.9 %). The schematic
now has the eight strips that are drawn, so both views simulate the same
resistor.

1.22 MIM plate overlap counted as wiring
----------------------------------------

Magic's extraction counts the metal3-to-metal4 overlap inside every MIM unit
as wiring capacitance between its plates: 70.3 fF for each 30 x 26.68 um unit
of Cc and 10.4 fF for C_f, 221 of the 704 fF of wiring reported. The top
plate shields that overlap on silicon, and the kit's model already holds the
plate capacitance, so Cc was simulated 4 % large and the unity-gain frequency
read 3 % low (9.15 against 9.44 MHz at tt). layout/mim_units.tcl now has
Magic generate and extract a lone kit unit of each size with the sign-off
settings, and layout/extracted.tcl takes that plate capacitance off the
capacitance between each unit's two nets. It stops with an error where a unit
has nothing to correct or a result would fall below zero.

1.23 Powered guard of scr_up, p-well shunt alone
------------------------------------------------

A guard for the powered chip was tried on the schematic: a new block gives a
node (settled) that trails VDD through 2200 um of 0.35 um res_high_po and a 35
x 35 um MIM, an inverter of it turns on an NMOS from the isolated p-well of
scr_up to the pad only while the supply is steady, and the same node drives an
NMOS that clamps the trigger gate to the pad. The coupling MIM stays on VDD.
With the pad driven from VDD to 0 V through 50 ohm in 0.1 ns at tt, the p-well
was held within 0.47 V of the pad, but the blocking junction's displacement
current then flowed through the 500 ohm n-well resistor instead and took the
n-well 0.74 V below VDD. The pnp fired and scr_up latched at 29 mA. A 4 um
driver of the shunt gate also let that gate follow the pad down, so the shunt
saw only 1.2 V of gate drive. The design does not carry this guard yet.

1.24 Powered guard of scr_up, gate clamp
----------------------------------------

With a PMOS from VDD to the n-well of scr_up added, gated by the same node,
both emitters stayed off: on the 0.1 ns fall from VDD through 50 ohm the
largest core emitter current was 0.13 mA at ss_hot and under 0.12 mA at the
other four corners, with a 100 um p-well shunt and a 40 um shunt driver. The
20 um NMOS that clamped the trigger gate to the pad then turned out to be
unnecessary, and it raised the unpowered ramp trigger at ff_cold from 6.59 V
to 6.92 V (limit 7 V) through its drain junction on the gate. Without the
clamp the ramp trigger read 6.61 V at ff_cold, and the DC trigger, holding
voltage and holding current moved by at most 13 mV and 0.01 mA at the five
corners. A 40 um p-well shunt let ss_hot latch at 14.8 mA, and a driver for
the inverse of settled of 1 um by 4 um left it 0.98 V behind the anode on the
1.2 V/ns ramp at ff_cold. A 10 um driver brings that to 0.23 V.

1.25 Powered guard of scr_up, stalled transients and started-on rows
--------------------------------------------------------------------

The hot-plug deck with all its cases stops with "timestep too small" 50 to 80
ps into the 0.1 ns rise from 0 V to VDD through 50 ohm, at tt, ss_cold, ss_hot
and ff_cold, while scr_down fires and the powered p-well shunt conducts from
the pad into the p-well. Removing that shunt, or a shunt driver of 10 um in
place of 40 um, lets the run through to 2 ns past the edge at tt. An 80 um
shunt stalls even with that case alone, and 40, 60 and 100 um do not, so the
outcome turns on the step sequence as much as on the device. Neither Gear
order 2, trapezoidal integration, reltol=1e-3, a lower trtol, 5 ps breakpoints
nor a tap resistance in series with the shunt removed it. The recovery bench
also no longer starts scr_up on a powered chip: its 5 and 10 mA kicks into the
p-well peak at 0.01 to 3.9 mA of anode current at tt against the 2.5 mA that
shows the SCR was on (5.5 V, -40 C and 125 C). With kicks of 50 and 150 mA at
tt (5 V, 27 C), three of the eight cases still stay under 2.5 mA. Both must be
solved before the guard goes into the design.

1.26 Powered guard of scr_up, gate resistor and the 0.1 ns fall at 125 C
------------------------------------------------------------------------

The transient of failure note 1.25 stopped 60 to 80 ps into the 0.1 ns rise
because the pad lifts the gate of the 100 um p-well shunt through its own
gate capacitance: at tt its gate node reached VDD + 0.76 V and forward-biased
the drain junction of its 40 um driver. Runs of the rise alone showed the
shunt as the cause (without it the rise ran at tt and ss_cold, without the
n-well shunt or with scr_down's core removed it still stopped), and neither
more Newton iterations (itl4 = 50 and 100), gmin, rshunt, swapped shunt
terminals, two 50 um shunts, L = 0.6 um, zero junction areas, a clamp diode on
the gate node, a driver body behind 10 kohm nor 1 ohm in the supply let it
through at every corner. A res_high_po between the driver and the shunt gate
did: 393 ohm and 1 kohm ran at all five corners, 200 ohm still stopped at
ss_hot and ff_hot. The same resistance slows the gate on the 0.1 ns fall from
VDD, where the gate must stay at VDD while the pad falls: with 257 ohm, 393
ohm or 1 kohm, and with a 200 um shunt, an 80 um n-well shunt or a 4 or 10 um
NMOS clamping the trigger gate to the pad, scr_up fires and holds 15.5 mA at
ss_hot and 32.7 mA at ff_hot (125 C), while without the resistor it stays
under 0.13 mA there. The design keeps 393 ohm, which runs every case at every
corner and meets the 1 ns rows; the 0.1 ns fall at ss_hot and ff_hot stands
in signoff/pending with these figures.

Two more faults of the guard were found on the way. The inverse of settled
gated both the driver and the pull-down of the shunt gate, and while settled
passed the threshold after power-up both conducted: 15 uA flowed from VDD into
the pad 12 us after a 1 us supply ramp at ss_cold and 125 C (recovery bench).
The pull-down now takes an early inverse with a threshold near 1.4 V
(unsettled), which falls some microseconds before the driver turns on. With
the n-well shunt in its own n-well on VDD, the HBM PD bench did not finish
within its time limit at ss_cold and ff_cold (at ss_cold its first 10 ns ran
in seconds and 300 ns did not finish in 2 minutes); runs without that shunt,
or with it alone, went through. Its drain junction lies between the SCR's
n-well and VDD, and on the unpowered chip its gate floats with the driver's.
The shunt now sits in the SCR's n-well ring with its body on that well, and
300 ns of the discharge ran at both corners.

1.27 Powered guard of scr_up, the lost-coupling fault stalls the ramp
---------------------------------------------------------------------

With the planted fault that returns scr_up's coupling MIM to VSS, the 1.2 V/ns
ramp of the scr_up_iv bench fires the core only near its DC trigger, and the
anode then falls from 10.4 V to 3.7 V in 28 ps. The transient crawled there
(at 9.12265 ns at tt, 9.0777 ns at ss_hot) and had not finished after 5
minutes; Gear integration and a 1 ps step limit did not finish in 5 minutes
either. At the stall settled_b stood 0.75 V (tt) to 1.1 V (ss_hot) above the
falling anode, and the node that drives the p-well shunt's gate was pulled
0.8 V below the pad, forward-biasing the drain of its pull-down in the p-well.
The ramp ran through at tt when settled_b of the ramp instance sat on the
anode, or when the gate of the n-well shunt or of the shunt-gate driver was
tied to VDD. A 393 ohm res_high_po in the n-well shunt's gate ran at tt and
ss_cold but stalled at ss_hot; in the driver's gate it ran at ss_hot but
stalled at ff_hot; in both it stalled at ss_hot. The outcome turns on the step
sequence, as in failure note 1.25, and the stall lies after the figure that
the deck measures: the peak comes before the SCR draws 20 mA. The
design is left as it was, and the ramp now ends once the source drives 20 mA
into the fired SCR, when the anode is past its peak and 2 V under the source.
With that stop the faulted deck runs through at every corner (10.70, 10.76,
10.69, 10.60 and 10.08 V at tt, ss_cold, ss_hot, ff_cold and ff_hot) and the
fault is caught by scr_up_ramp_trigger again; the design's ramp trigger is
unchanged at every corner (5.885 V at tt, 4.573 V at ss_hot).

1.28 Event-driven model, transfer top, slewing and diode curves
---------------------------------------------------------------

The model's transfer was first fitted to a DC sweep of the follower from
1 V below VSS to 1 V above VDD. Above the input range the DC solution jumps
to VDD at an IN_INT of 4.60 V at tt (4.25 V at ss_hot, 4.87 V at ff_cold),
while on a 10 ms ramp through 10 kohm the output bends over near 4.56 V.
Why the two differ was not analysed. A rounded
ceiling fitted to the DC sweep left 250 to 620 mV, and the model was 482 mV
off the transistors on the ramp above VDD at tt. The transfer is now fitted
to a 0.35 V/ms ramp of the same block, which brings that figure to 28 mV at
tt; the rounded ceiling is still 20 to 49 mV off its own bench, and the row
(20 mV) stands in signoff/pending.

The slew bench gives 7.75 V/us rising and 9.0 V/us falling at tt (25 to
75 %), but a falling output moves at about 16 V/us for its first 15 ns. The
model's integrator slews at one rate, so the step through 10 kohm is 121 mV
off while slewing at tt (limit 50 mV).

Each SCR diode is fitted as one junction behind a series resistance and a
well resistance that falls with current. Left free, the fit wanted an
emission coefficient of 0.44 to 0.74, so n is held at 1 or more, and the
curves are then 7 to 37 mV off from 1 uA to 100 mA; the pad current beyond
the rails is 2.5 to 11 % off (limit 2 %). A junction behind a resistor in
parallel with a bare junction fitted the same points within 0.14 to 1.4 mV
at tt, ss_hot and ff_cold, and is the next form to try.

The first event-driven versions also had scheduling faults that the
testbench found: a timer wake re-read the pad source as a new segment and
froze a ramp, a stepped run kept its long step after an input change and
slept through it, wake times rounded to whole picoseconds stopped the step
from growing, and a Newton step on a junction behind a well resistance
oscillated between two branches of the bracket. Each is fixed and covered
by model_tb (slew rates, points on a steady input and on a ramp, the ramp
lag, the clamp with a well resistance).

1.29 Event-driven model, points for a held output
-------------------------------------------------

The event-driven model first took a point whenever out or pad_v had moved by
hold_v (1 mV), so that a reader that did not interpolate saw them within
1 mV. On the 10 kHz sine that is a point every 20 ns or so, and the model
ran only 1.2 to 1.5 times faster than the transistors under Icarus (record
of commit c41e61f). Each real output now carries its slope on the chord to
the next point, and points are spaced by tolerance_v alone, so a settled
ramp costs one point. Stepped points are taken one step ahead, so that the
chord is known when they are shown.

Without hold_v the stepped run at first checked only the step error against
two half steps. On the slow ramp above VDD that let one step of 3.3 ms cross
the onset of the clamp: both ends were right, and the chord between them
was 458 % off in pad current at tt. Each step now also holds its midpoint
within tolerance_v of the chord.

1.30 Event-driven model under Verilator
---------------------------------------

Built by Verilator 5.046 for its speed, the model would not compile, then
hung at time zero, then lost the slope of a ramp. The causes were these:

- $abs is not a standard system function. The model has its own magnitude.
- A real delay below one unit of the time precision is truncated to zero,
  so a wake 0.99999 ps ahead fired in the same time slot again and again.
  Delays are rounded up to whole picoseconds.
- $realtime times a constant comes out in whole time units, so every wake
  within a nanosecond of the last point moved the state nowhere. The time
  is read into a variable first.
- An always block whose only statement stores $realtime is never run, which
  broke the testbench's chord reader. Each such block also counts points.

The wake is one process a point (fork and join_none), in place of a timer
that a fork, a delay and disable stopped. It first carried the count of its
point as a ticket, which a later point voided. Under Icarus a process forked
from an automatic task sees that task's latest call, not its own, so every
voided wake found the latest ticket and took a point: the 10 kHz sine took
8376 points in two periods under Icarus against 1973 under Verilator, and
the 10 ms run had reached only 4.4 ms after 18 minutes. A wake now keeps
nothing of its own and ends unless the time is that of the last point's
wake. model_tb runs in both simulators in `make model-check` and counts the
points of a ramp whose slope halves, which the ticket failed.

1.31 Slewing follower, charge of the input pair's tail
------------------------------------------------------

The model's integrator slewed at one rate from the start of an edge and was
121 mV off the transistors on the step while slewing at tt (136 mV at
ff_cold). In the transistors the tail of the PMOS input pair follows a
falling IN_INT down by about 1.9 V and passes its charge through the
conducting input device into Cc, so the output falls near 16.8 V/us at 7 ns
and settles to 9.0 V/us by 60 ns. An initial step of the integrator would add
that charge at once, and a rate that grows with the overdrive peaks at 40 to
60 ns, too late. While it slews, the integrator now takes a share of every
move of IN_INT (slew_rise_coupling, slew_fall_coupling), fitted with the rate
on the slew bench by running the model's own follower. The step is now 24 to
45 mV off while slewing (limit 50 mV). The rest is the transistors' overshoot
of some 35 mV at the end of a rise, which the model does not form.

1.32 Transfer inside the range and above it
-------------------------------------------

The sine row missed at ss_hot (0.1007 mV against 0.1 mV). Split into
harmonics of 10 kHz, the difference was mostly a second harmonic of
-47.5 uV in phase with the sine, the DC curvature of the follower (4.1e-5 /V2
at ss_hot), which a straight transfer cannot hold. A curvature about 1.5 V,
fitted by a parabola over 0.3 to 2.7 V on the transfer bench, brings the row
to 0.066 mV at ss_hot. A second harmonic in quadrature of 39 uV is left, a
delay that grows by about 0.86 ns a volt.

Above the input range a rounded ceiling, and then a ceiling that climbs as
the log of its overdrive, both missed the ramp above VDD at ss_hot (74 and
93 mV against 20 mV). Past the knee the tail PMOS leaves saturation and the
output climbs at a rate that depends on the output alone, the same on the
transfer bench and on the ramp above VDD. A transfer of IN_INT follows it
only at the ramp rate it was fitted on, and at ss_hot that ramp is 14 %
slower, and the clamp holds IN_INT from 7.5 ms while the output climbs
another 80 mV. The transfer above the range now goes to its DC level, the
supply, and the rise of the output is limited past the knee by two
exponentials of out times tanh of the drive, stepped with backward Euler,
fitted to the transfer bench's own rate of rise. The ramp above VDD is now
2.4 to 6.9 mV off at every corner.

1.33 SCR diodes beyond the rails
--------------------------------

With each SCR diode fitted as one junction behind a well resistance that
falls with current, the pad current beyond the rails was 2.5 to 11 % off the
transistors (limit 2 %). The law was 7 to 37 mV off the diodes' curves,
where 2 % of the current through 10 kohm allows about 0.8 mV at 1 uA. The
curve of scr_up was also taken with VDD at ground, where its n-well shunt is
off, and sat 16 mV above the powered chip's at 40 uA. Below VSS the trigger
NMOS of scr_down conducts in weak inversion beside the well junction (0.67
of 1 uA), which no single junction law follows. Each SCR diode is now the
bare junction and two paths behind the well resistances, fitted with scr_up
on VDD and its guard driven by supply_sense. The curves are fitted within
0.15 mV, and the pad current beyond the rails is 0.06 to 0.30 % off.

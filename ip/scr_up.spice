* ----------------------------------------------------------------------------
* scr_up.spice    VDD-to-pad low-voltage-triggered SCR, isolated p-well
* ----------------------------------------------------------------------------
*
* Kit diodes are called with rs_int=0, as the kit's own ESD diodes do. Their
* series resistance becomes about 1e-11 ohm once ngspice divides it by the area
* in um2, which leaves the node current unresolved below microamperes.
* The n+/p and deep-n-well diodes get perim=0, because their sidewall charge
* stops the transient at half the sidewall built-in voltage once forward
* biased. The 64 um of sidewall so dropped on each n+/p diode is 5.1 fF at
* 1.5 V and 21 pA at 125 C (tt). The 140 um of the deep n-well would add 8.9 fF
* at 5 V and 0.13 nA from VDD to VSS at 125 C.

.subckt scr_up vdd pad vss settled_b unsettled

* ---------------------------------------------------------------- anode
* p+ anode and n+ anode in the n-well ring on VDD, 30 um wide
ranode   vdd   an    0.4           $ p+ anode strip, 2 um, spreading
xdanode  an    nw    sky130_fd_pr__diode_pd2nw_11v0  area=60  perim=64  rs_int=0  $ 2 x 30 um p+
* The kit has no well resistor, so the pinched n-well under the p+ anode is a
* plain R: about 2.5 kohm/sq over 6 um to the n+ anode, 30 um wide. With its
* twin on the cathode side it shunts an emitter and sets Ih near 0.6 V / 500 ohm.
rwell    vdd   nw    500  tc1=1.5e-3

* ---------------------------------------------------------------- isolation
* The deep-n-well/p-sub diode of the kit carries a fixed series resistance near
* 1e-12 ohm under the kit's scale, which makes its reverse current numerical noise
* of some 0.3 mA. On a floating rail (HBM ND) that noise drained the 1 nF from
* -5.1 V to -6.4 V in 4 us. The p+/n-well diode of the 11 V family stands in,
* with its area cut to give the 90 fF of the 40 x 30 um deep n-well.
xdsub    vss   vdd   sky130_fd_pr__diode_pd2nw_11v0  area=120  perim=0  rs_int=0  $ 40 x 30 um

* ---------------------------------------------------------------- blocking junction
* n+ strip across the p-well edge, whose breakdown the core adds
xdblock  pb    nw    sky130_fd_pr__diode_pw2nd_11v0  area=60  perim=0   rs_int=0  $ 2 x 30 um n+
* Built-in forward diode from the pad to VDD along the outer p-well edge. The
* p-well/deep-n-well diode of the kit quantizes the pad current in microampere
* steps (its series resistance) and stalls a forward transient, so the p+/n-well
* diode of the 11 V family stands in (breakdown 11.9 V or more).
xdfwd    pad   fwd   sky130_fd_pr__diode_pd2nw_11v0  area=80  perim=36  rs_int=0  $ 1.2 A at 1.2 V
* Forward-path ballast. The diode current crosses the p-well and the deep n-well
* to the anode ring, drawn to about 6 ohm. In PS that holds the pad above VDD by
* I x 6 ohm, so scr_down fires near 7 ns with the 1 nF decoupling still near 4 V.
* With a stiff diode VDD rides 1.2 V under the pad and reaches 9.8 V before
* scr_down fires at 12 ns.
rfwd     fwd   vdd   6

* ---------------------------------------------------------------- trigger
* Drain is the n+ across the well edge, source the n+ cathode. L = 1 um keeps
* the off-current near 2 nA at 125 C and 5.5 V.
xntrig   nw    gate  kn    pb    sky130_fd_pr__nfet_g5v0d10v5  w=40  l=1
+        ad=12  as=12  pd=41  ps=41

* Gate coupling. The MIM lifts the gate on a fast VDD-to-pad rise for about
* 100 kohm times the gate and MIM capacitance (some 14 ns). At DC the gate sits
* on the pad, so the DC trigger is that of scr_down.
xrgate   gate  pad   pb    sky130_fd_pr__res_high_po  w=0.35  l=100    $ 100 kohm
xcgate   vdd   gate  sky130_fd_pr__cap_mim_m3_1  w=3.4  l=3.4       $ 25 fF

* ---------------------------------------------------------------- powered guard
* Once the supply has stood for some microseconds (settled_b low), two shunts
* hold the wells of the core: a fall of the pad from VDD pushes the
* displacement current of the blocking junction through both well resistors,
* and the coupling MIM lifts the trigger gate. While the chip is unpowered, or
* settled still trails VDD, both are off and the trigger is that of the bare
* SCR. The source junction of the p-well shunt lies in the p-well beside the
* n+ cathode; it is counted here and not in the core.
* p-well shunt from the p-well to the pad. 100 um keeps the npn off on a
* 0.1 ns fall from VDD through 50 ohm at tt, ss_cold and ff_cold; 40 um let it
* latch at ss_hot (failure notes 1.24 and 1.26).
xrshunt  guard gshunt vss  sky130_fd_pr__res_high_po  w=1.41  l=0.5    $ 393 ohm
xshunt   pb    gshunt pad  pb    sky130_fd_pr__nfet_g5v0d10v5  w=100 l=0.5
+        ad=50  as=50  pd=201 ps=201
* The 393 ohm in the gate separates the shunt's gate from the drain of its
* driver: a 0.1 ns rise of the pad lifts that gate 0.76 V above VDD at tt, and
* without the resistor the transient stops there (failure note 1.26).
* n-well shunt from VDD to the n-well, in the n-well ring of the core with its
* drain on the well tap, so that no junction of its own lies between the well
* and VDD. 40 um keeps the pnp off on the same fall at those corners.
xnshunt  nw    settled_b vdd nw   sky130_fd_pr__pfet_g5v0d10v5  w=40  l=0.5
+        ad=20  as=20  pd=81  ps=81
* Driver of the shunt gate: 40 um holds it near VDD while the pad falls.
xguard_p guard settled_b vdd vdd  sky130_fd_pr__pfet_g5v0d10v5  w=40  l=0.5
+        ad=20  as=20  pd=81  ps=81
* Pull-down of the shunt gate to the pad while unpowered (unsettled high), so
* that an ND discharge or the unpowered ramp finds the shunt off. Its gate is
* the early inverse of supply_sense, so it lets go before the driver takes hold.
xguard_n guard unsettled pad pb   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=2
+        ad=1   as=1   pd=5   ps=5

* ---------------------------------------------------------------- cathode
xdcath   pb    kn    sky130_fd_pr__diode_pw2nd_11v0  area=60  perim=0   rs_int=0  $ 2 x 30 um n+
rcath    kn    pad   0.4           $ n+ cathode strip, 2 um, spreading
* p-well under the n+ cathode to the p+ cathode, about 3 kohm/sq over 5 um,
* 30 um wide
rpwell   pb    pad   500  tc1=1.5e-3

* ---------------------------------------------------------------- pnpn core
* Base widths split the 13.1 um from p+ anode to n+ cathode at the well edge.
ncore    an    nw    pb    kn    scr_up_core  width=30  wnw=5.6  wpb=7.5
.model   scr_up_core  scr_core

.ends scr_up

* ----------------------------------------------------------------------------
* scr_down.spice    pad-to-VSS low-voltage-triggered SCR
* ----------------------------------------------------------------------------
*
* Kit diodes are called with rs_int=0, as the kit's own ESD diodes do. Their
* series resistance becomes about 1e-11 ohm once ngspice divides it by the area
* in um2, which leaves the node current unresolved below microamperes.
* The n+/p diodes get perim=0, because their sidewall charge stops the
* transient at half the sidewall built-in voltage (0.145 V forward). The 64 um
* of sidewall so dropped on each is 5.1 fF at 1.5 V and 21 pA at 125 C (tt).

.subckt scr_down pad vss

* ---------------------------------------------------------------- anode
* p+ anode and n+ anode share the n-well on the pad, 30 um wide
ranode   pad   an    0.4           $ p+ anode strip, 2 um, spreading
xdanode  an    nw    sky130_fd_pr__diode_pd2nw_11v0  area=60  perim=64  rs_int=0  $ 2 x 30 um p+
* The kit has no well resistor, so the pinched n-well under the p+ anode is a
* plain R: about 2.5 kohm/sq over 6 um to the n+ anode, 30 um wide. With its
* twin on the cathode side it shunts an emitter and sets Ih near 0.6 V / 500 ohm.
rwell    pad   nw    500  tc1=1.5e-3

* ---------------------------------------------------------------- blocking junction
* n+ strip across the well edge, whose breakdown the core adds
xdblock  pb    nw    sky130_fd_pr__diode_pw2nd_11v0  area=60  perim=0   rs_int=0  $ 2 x 30 um n+
* Reverse diode from VSS to the pad along the outer well edge. The n-well/p-sub
* model of the kit is a bare .model that the sign-off netlister turns into a
* subcircuit call, and the deep-n-well diodes stall a forward transient, so the
* p+/n-well diode of the 11 V family stands in (breakdown 11.9 V or more).
xdrev    vss   pad   sky130_fd_pr__diode_pd2nw_11v0  area=80  perim=36  rs_int=0  $ 1.2 A at 1.2 V

* ---------------------------------------------------------------- trigger
* Drain is the n+ across the well edge. L = 1 um keeps the off-current near
* 1 nA at 125 C and 5.5 V.
xntrig   nw    vss   kn    pb    sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1
+        ad=6  as=6  pd=21  ps=21

* ---------------------------------------------------------------- cathode
xdcath   pb    kn    sky130_fd_pr__diode_pw2nd_11v0  area=60  perim=0   rs_int=0  $ 2 x 30 um n+
rcath    kn    vss   0.4           $ n+ cathode strip, 2 um, spreading
* p-sub under the n+ cathode to the p+ tap, about 3 kohm/sq over 5 um, 30 um wide
rsub     pb    vss   500  tc1=1.5e-3

* ---------------------------------------------------------------- pnpn core
* Base widths split the 13.1 um from p+ anode to n+ cathode at the well edge.
ncore    an    nw    pb    kn    scr_down_core  width=30  wnw=5.6  wpb=7.5
.model   scr_down_core  scr_core

.ends scr_down

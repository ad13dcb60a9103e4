* ----------------------------------------------------------------------------
* input_core.spice    series resistor, secondary clamp and follower
* ----------------------------------------------------------------------------

.subckt input_core pad out fb vbp vdd vss

* series resistor
* Eight strips of 1.41 x 21.5 um in series, as drawn, 41.8 kohm at tt. Each joint
* adds an end contact of 0.28 kohm, which one 172 um strip (39.9 kohm) would not have.
xrser1   pad    rser1  vss  sky130_fd_pr__res_high_po_1p41  l=21.5
xrser2   rser1  rser2  vss  sky130_fd_pr__res_high_po_1p41  l=21.5
xrser3   rser2  rser3  vss  sky130_fd_pr__res_high_po_1p41  l=21.5
xrser4   rser3  rser4  vss  sky130_fd_pr__res_high_po_1p41  l=21.5
xrser5   rser4  rser5  vss  sky130_fd_pr__res_high_po_1p41  l=21.5
xrser6   rser5  rser6  vss  sky130_fd_pr__res_high_po_1p41  l=21.5
xrser7   rser6  rser7  vss  sky130_fd_pr__res_high_po_1p41  l=21.5
xrser8   rser7  in_int vss  sky130_fd_pr__res_high_po_1p41  l=21.5

* secondary clamp
* D_up has 2.4 times the area of D_dn so that their slopes of C(V) cancel near 1.5 V.
* rs_int=0 because the kit's series resistance, divided by an area in um2, comes out
* near 1e-11 ohm and drowns every other conductance on IN_INT at DC.
* D_dn takes perim=0 because the sidewall charge of pw2nd_11v0 stops a transient
* once IN_INT is 0.145 V below VSS (HBM NS). The 18 um of sidewall so dropped is
* 1.4 fF at 1.5 V and 5.8 pA at 125 C (tt), under 1 % of C_int and of pad leakage.
xd_up    in_int vdd     sky130_fd_pr__diode_pd2nw_11v0  area=48 perim=28 rs_int=0
xd_dn    vss    in_int  sky130_fd_pr__diode_pw2nd_11v0  area=20 perim=0  rs_int=0

* linear capacitance, brings IN_INT to about 0.33 pF
xc_f     in_int vss     sky130_fd_pr__cap_mim_m3_1  w=10.5 l=10.5

* buffer
xbuf     in_int fb out vbp vdd vss  follower

.ends input_core

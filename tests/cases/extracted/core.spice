* input_core, extracted by Magic
.subckt input_core pad out fb vbp vdd vss
X0 n1 nz sky130_fd_pr__cap_mim_m3_1 l=26.68 w=30
X1 net_b net_a vss sky130_fd_pr__res_high_po_1p41 l=21.5
X2 in_int vss sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5
X3 pad net_a vss sky130_fd_pr__res_high_po_1p41 l=21.5
X4 in_int vdd sky130_fd_pr__diode_pd2nw_11v0 perim=28 area=48
X5 nz n1 sky130_fd_pr__cap_mim_m3_1 l=26.68 w=30
X6 vss in_int sky130_fd_pr__diode_pw2nd_11v0 perim=18 area=20
X7 in_int net_b vss sky130_fd_pr__res_high_po_1p41 l=21.5
X8 out nz vss sky130_fd_pr__res_high_po_1p41 l=7
X9 n1 in_int fb vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.8125 pd=12.79
+ as=1.8125 ps=12.79 w=12.5 l=1
Cw0 fb in_int 1e-15
Cw1 in_int net_a 2e-16
Cw2 in_int vss 2.7e-14
Cw3 n1 nz 1.5e-13
Cw4 net_a net_b 3e-16
Cw5 nz out 4e-17
.ends input_core

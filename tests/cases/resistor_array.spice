* resistor_array, written by dipper from its cell description
.subckt resistor_array ra_a ra_b rb_a rb_b vss
xdummy_left vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
xra_0 ra_a ra_n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
xrb_0 rb_a rb_b vss sky130_fd_pr__res_xhigh_po_0p69 l=2
xra_1 ra_b ra_n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=2
xdummy_right vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2
.ends resistor_array

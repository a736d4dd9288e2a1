* nmos_mirror, written by dipper from its cell description
.subckt nmos_mirror vss gate out_a out_b
xm_out_a out_a gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xm_out_b out_b gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
xm_diode gate gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xmdummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xmdummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
.ends nmos_mirror

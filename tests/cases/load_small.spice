* load_small, written by dipper from its cell description
.subckt load_small vdd g bias out copy
xma g g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
xmb out g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
xmc copy bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
xmdummy_left vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmdummy_right vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
.ends load_small

* two_level, written by dipper from its cell description
.subckt leaf d g s
xmn d g s s sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends leaf
.subckt two_level top middle_gate bottom
xupper top middle_gate mid leaf
xlower mid middle_gate bottom leaf
.ends two_level

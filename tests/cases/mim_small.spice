* mim_small, written by dipper from its cell description
.subckt mim_small top bottom
xc0 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.005 l=4.2
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5.005 l=4.2
.ends mim_small

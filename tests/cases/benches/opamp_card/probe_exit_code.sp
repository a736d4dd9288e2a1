Card probe that prints its figure and then ends ngspice with exit code 1

bprobe probe 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
rprobe probe 0 1k

.control
op
let card_rs = v(probe)
print card_rs
quit 1
.endc
.end

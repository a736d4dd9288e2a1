Card probe: the sheet resistance of res_xhigh_po that ngspice uses

bprobe probe 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
rprobe probe 0 1k

.control
op
let card_rs = v(probe)
print card_rs
.endc
.end

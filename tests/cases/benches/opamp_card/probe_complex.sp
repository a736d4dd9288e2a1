Card probe whose figure is complex, the square root of a negative number

bprobe probe 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
rprobe probe 0 1k

.control
op
let card_rs = sqrt(-v(probe))
print card_rs
.endc
.end

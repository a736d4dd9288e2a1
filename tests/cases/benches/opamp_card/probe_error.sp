Card probe with an error: it prints a vector that does not exist

bprobe probe 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
rprobe probe 0 1k

.control
op
let card_rs = v(nowhere)
print card_rs
.endc
.end

Card probe whose figure overflows to inf

bprobe probe 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
rprobe probe 0 1k

.control
op
let card_rs = v(probe)*1e308*10
print card_rs
.endc
.end

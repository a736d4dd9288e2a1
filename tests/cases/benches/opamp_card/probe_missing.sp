Card probe whose figure is never printed: its print line sits in a branch that is not taken

bprobe probe 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
rprobe probe 0 1k

.control
op
let card_rs = v(probe)
if card_rs lt 0
  print card_rs
end
.endc
.end

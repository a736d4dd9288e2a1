* resistor parameters that set the sheet resistance of res_xhigh_po twice
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}

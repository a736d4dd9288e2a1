* resistor parameters without the sheet resistance of res_xhigh_po
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}
.param sw_poly_head_res = {1.0+corner_factor*0.0}

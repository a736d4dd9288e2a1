* Mirror stand-in with output e left out of its ports
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d
isource_a vdd out_a 1.00u
isource_b vdd out_b 1.00u
isource_c vdd out_c 1.00u
isource_d vdd out_d 1.00u
.ends dt_pmos_mirror

* Mirror stand-in cut off part way through
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d out_e
isource_a vdd out_a 1.00u
isource_b vdd out_b 1.00u
isource_c vdd out_c 1.0

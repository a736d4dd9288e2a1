* Mirror stand-in with out_b and out_d 1.01% above the mean, out_a and out_e 1.01% below
* out_c's shunt carries 10 nA at 27 C and 1.8 V, so its source is 10 nA short of the current wanted
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d out_e
isource_a vdd out_a 0.9899u
isource_b vdd out_b 1.0101u
isource_c vdd out_c 0.99u
rshunt_c vdd out_c 112meg
isource_d vdd out_d 1.0101u
isource_e vdd out_e 0.9899u
.ends dt_pmos_mirror

* Mirror stand-in whose out_c has 101 MOhm, just above the output resistance row
* out_c's source is short by about what its shunt carries at 27 C and 1.8 V, 11.3 nA
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d out_e
isource_a vdd out_a 1.00u
isource_b vdd out_b 1.00u
isource_c vdd out_c 0.9887u
rshunt_c vdd out_c 101meg
isource_d vdd out_d 1.00u
isource_e vdd out_e 1.00u
.ends dt_pmos_mirror

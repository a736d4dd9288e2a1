* Mirror stand-in with known currents, B above A
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d out_e
isource_a vdd out_a 0.96u
isource_b vdd out_b 1.03u
isource_c vdd out_c 0.99u
rshunt_c vdd out_c 50meg
isource_d vdd out_d 1.00u
isource_e vdd out_e 1.01u
.ends dt_pmos_mirror

* Mirror stand-in with known currents, B below A
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d out_e
isource_a vdd out_a 1.00u
isource_b vdd out_b 0.98u
isource_c vdd out_c 1.02u
rshunt_c vdd out_c 200meg
isource_d vdd out_d 1.04u
isource_e vdd out_e 0.95u
.ends dt_pmos_mirror

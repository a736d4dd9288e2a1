* Mirror stand-in whose output b is a resistor from vdd, so its current gives the output level
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d out_e
isource_a vdd out_a 1.00u
rlevel_b vdd out_b 1meg
isource_c vdd out_c 1.00u
rshunt_c vdd out_c 100meg
isource_d vdd out_d 1.00u
isource_e vdd out_e 1.00u
.ends dt_pmos_mirror

* Mirror stand-in whose output a and gate load hang on a node that a 300 us transient leaves near zero
.subckt dt_pmos_mirror vdd gate cascode out_a out_b out_c out_d out_e
vfixed fixed 0 1
rslow fixed slow 1g
cslow slow 0 10n
gslow_a vdd out_a slow 0 1u
isource_b vdd out_b 1.00u
isource_c vdd out_c 1.00u
rshunt_c vdd out_c 100meg
isource_d vdd out_d 1.00u
isource_e vdd out_e 1.00u
gslow_gate gate 0 slow 0 0.1u
.ends dt_pmos_mirror

* supply case whose stand-in breaks off part way through a line
vsupply vdd 0 dc 1.8
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

.subckt dt_reference vdd vss vref ibias
bvref vref vss v = 0.59 + 1e-3*(v(vdd)
vva va vss 0.6
vvb vb va 0.05m
rload vdd vss 180k
.ends dt_reference

.control
* bench block supply_points
.endc
.end

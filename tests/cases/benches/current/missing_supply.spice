* a supply source under another name, so i(vsupply) is no vector
vdd vdd 0 dc 1.8
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

.subckt dt_reference vdd vss vref ibias
vva va vss 0.6
vvb vb va 0.05m
vvref vref vss 0.59
rload vdd vss 180k
.ends dt_reference

.control
* bench block reference_operating_point
* bench block current
.endc
.end

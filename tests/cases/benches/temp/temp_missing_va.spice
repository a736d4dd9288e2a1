* a block whose input nodes carry other names, so v(xref.va) and v(xref.vb) are no vectors
.temp 60
vsupply vdd 0 dc 1.8
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

.subckt dt_reference vdd vss vref ibias
bvref vref vss v = 0.59 + 1e-6*temper
vvaa vaa vss 0.6
vvbb vbb vaa 0.05m
rload vdd vss 180k
.ends dt_reference

.control
* bench block temperature_points
.endc
.end

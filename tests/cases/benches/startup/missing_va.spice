* a block whose input nodes carry other names, so v(xref.va) and v(xref.vb) are no vectors
.param vref=0.59
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

.subckt dt_reference vdd vss vref ibias
vvaa vaa vss 0.6
vvbb vbb vaa 0.05m
vvref vref vss {vref}
rload vdd vss 180k
.ends dt_reference

.control
* bench block reference_operating_point
.endc
.end

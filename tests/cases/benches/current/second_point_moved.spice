* vref that a plain op finds dead and a transient from zero alive, so the current's second point lands away from it
.param base=1.2
.param threshold=0.81
vsupply vdd 0 dc 1.8
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

.subckt dt_reference vdd vss vref ibias
* vref holds at 0 or at base, and the step of vdd through ckick lifts it over the threshold
ckick vdd vref 1p
cref vref vss 1p
bhold vss vref i = 1e-6*v(vref)*(v(vref) - {threshold})*({base} - v(vref))
vva va vss 0.6
vvb vb va 0
rload vdd vss 180k
.ends dt_reference

.control
* bench block reference_operating_point
* bench block current
.endc
.end

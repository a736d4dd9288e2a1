* operating point inside every row
.param vref=0.59
.param balance_mv=0.05
.param rload=180k
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

.subckt dt_reference vdd vss vref ibias
vva va vss 0.6
vvb vb va {balance_mv*1e-3}
vvref vref vss {vref}
rload vdd vss {rload}
.ends dt_reference

.control
* bench block reference_operating_point
.endc
.end

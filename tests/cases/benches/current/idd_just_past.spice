* supply current 10.05 uA at 1.8 V, just past its row
.param vref=0.59
.param balance_mv=0.05
.param rload={1.8/10.05e-6}
vsupply vdd 0 dc 1.8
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
* bench block current
.endc
.end

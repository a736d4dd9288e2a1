* shift from 1.4 to 1.8 V just inside 1%, rising
.param base=0.59
.param slope=0.014548488736
.param peak=1.95
.param droop=0
.param balance_low_mv=0.1
.param balance_high_mv=0.1
vsupply vdd 0 dc 1.8
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

* vref falls away on both sides of its peak and by droop per volt below 1.4 V, and the input
* difference moves linearly with the supply, through balance_low_mv at 1.4 V and balance_high_mv at 1.95 V
.subckt dt_reference vdd vss vref ibias
bvref vref vss v = {base} - {slope}*abs(v(vdd) - {peak}) - {droop}*max(1.4 - v(vdd), 0)
vva va vss 0.6
bvb vb va v = ({balance_low_mv} + ({balance_high_mv} - {balance_low_mv})*(v(vdd) - 1.4)/0.55)*1e-3
rload vdd vss 180k
.ends dt_reference

.control
* bench block supply_points
.endc
.end

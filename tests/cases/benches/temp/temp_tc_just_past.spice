* TC just past 60 ppm/C, rising
.param base=0.59
.param slope=3.5576137e-05
.param peak=125
.param balance_cold_mv=0.1
.param balance_hot_mv=0.1
.temp 60
vsupply vdd 0 dc 1.8
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

* vref falls away on both sides of its peak, and the input difference moves linearly from -40 to 125 C
.subckt dt_reference vdd vss vref ibias
bvref vref vss v = {base} - {slope}*abs(temper - {peak})
vva va vss 0.6
bvb vb va v = ({balance_cold_mv} + ({balance_hot_mv} - {balance_cold_mv})*(temper + 40)/165)*1e-3
rload vdd vss 180k
.ends dt_reference

.control
* bench block temperature_points
.endc
.end

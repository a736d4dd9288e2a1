* vref rising at just over 1 mV/V
.param base=1.2
.param slope=1.0005e-3
.param peak=1.95
.param offset_low_mv=0.1
.param offset_high_mv=0.1
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)

* vref falls away on both sides of its peak, and the offset moves linearly from 1.4 V to 1.95 V
bvref vref 0 v = {base} - {slope}*abs(v(vdd) - {peak})
vva va 0 0.6
bvb vb va v = ({offset_low_mv} + ({offset_high_mv} - {offset_low_mv})*(v(vdd) - 1.4)/0.55)*1e-3

* op-amp stand-in for the operating point block
xop vdd 0 vb va gl dt_opamp

.subckt dt_opamp vdd vss inp inn out
vtail tail vss 0.35
vpair x tail 0.45
vgate out vss 0.62
.ends dt_opamp

.control
* bench block operating_point
* bench block line_regulation
.endc
.end

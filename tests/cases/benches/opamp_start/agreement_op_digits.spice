* operating point 20.4 uV above a flat end, which six digits would round to 20 uV
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vva va 0 0.6
vvb vb va 0.05m
vvref vref 0 pwl(0 0.6000204 20e-6 0.6 300e-6 0.6)
xop vdd 0 vb va gl dt_opamp

.subckt dt_opamp vdd vss inp inn out
vtail tail vss 0.35
vpair x tail 0.45
vgate out vss 0.62
.ends dt_opamp

.control
* bench block operating_point
* bench block settling
* bench block agreement
.endc
.end

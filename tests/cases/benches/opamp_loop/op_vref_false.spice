* vref of 1.6 V, above the fallback's 1.5 V
.param gate_v=0.62
.param tail_v=0.35
.param pair_v=0.45
.param offset_mv=0.05
.param vref=1.6
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vinj gbus gl dc 0 ac 0
vva va 0 0.6
vvb vb va {offset_mv*1e-3}
vvref vref 0 {vref}
xop vdd 0 vb va gl dt_opamp

.subckt dt_opamp vdd vss inp inn out
vtail tail vss {tail_v}
vpair x tail {pair_v}
vgate out vss {gate_v}
.ends dt_opamp

.control
* bench block operating_point
.endc
.end

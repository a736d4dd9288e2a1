* vref a fraction of vdd through one RC pole, the band set by the operating point block
.param vdd=1.8
.param fraction=0.68
.param rref=1e6
.param cref=15e-12
vsupply vdd ramp dc {vdd} ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
eref share 0 vdd 0 {fraction}
rref share vref {rref}
cref vref 0 {cref}

* operating point stand-ins
vinj gbus gl dc 0 ac 0
vva va 0 0.6
vvb vb va 0
xop vdd 0 vb va gl dt_opamp

.subckt dt_opamp vdd vss inp inn out
vtail tail vss 0.35
vpair x tail 0.45
vgate out vss 0.62
.ends dt_opamp

.control
* bench block operating_point
* bench block settling
.endc
.end

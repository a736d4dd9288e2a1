* vref that starts from zero only above vdd = 1.62 V, where the step through ckick crosses the threshold
.param base=1.2
.param slope=1e-3
.param threshold=0.81
.param ckick=1e-12
.param cref=1e-12
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)

* vref holds at 0 or at base + slope*(vdd - 1.4), and falls back to 0 from below the threshold
ckick vdd vref {ckick}
cref vref 0 {cref}
bhold 0 vref i = 1e-6*v(vref)*(v(vref) - {threshold})*({base} + {slope}*(v(vdd) - 1.4) - v(vref))
vva va 0 0.6
vvb vb va 0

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

* settling case at 1.2 V with no vref node
vsupply vdd ramp dc 1.2 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
rload vdd 0 1meg

.control
set vref_dc = 0.59
set supply = 1.2
* bench block settling
.endc
.end

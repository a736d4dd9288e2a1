* settling case that never sets supply
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 pwl(0 0 20e-6 1.17 57e-6 1.203)

.control
set vref_dc = 1.2
* bench block settling
.endc
.end

* vref enters the band just after 100 us
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 pwl(0 0 20e-6 1.1 111.5e-6 1.2)

.control
set vref_dc = 1.2
set supply = 1.8
* bench block settling
.endc
.end

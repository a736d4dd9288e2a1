* vref inside the band from the start
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 pwl(0 1.2 300e-6 1.21)

.control
set vref_dc = 1.2
set supply = 1.8
* bench block settling
.endc
.end

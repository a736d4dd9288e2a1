* vref enters the band at 30 us, leaves it at 150 us and stays out
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 pwl(0 0 30e-6 1.2 150e-6 1.2 170e-6 1.1 300e-6 1.1)

.control
set vref_dc = 1.2
set supply = 1.8
* bench block settling
.endc
.end

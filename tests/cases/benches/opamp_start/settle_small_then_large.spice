* an early small excursion and a late large one
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 pwl(0 0 10e-6 1.22 30e-6 1.2 150e-6 1.2 170e-6 0.9 200e-6 1.2)

.control
set vref_dc = 1.2
set supply = 1.8
* bench block settling
.endc
.end

* an early large excursion and a late small one
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 pwl(0 0 10e-6 1.5 30e-6 1.2 150e-6 1.2 160e-6 1.22 180e-6 1.2)

.control
set vref_dc = 1.2
set supply = 1.8
* bench block settling
.endc
.end

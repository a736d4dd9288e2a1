* pulls that peak at 99 nA together
vsupply vdd ramp dc 1.8
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 1.2

* pull-down terminals on a held gate line, x and d1, and the start-up's own supply
vgl gl 0 0.5
vpull_gate gl pull_gate 0
ipull_gate pull_gate 0 pwl(0 0 10e-6 59.4e-9 40e-6 59.4e-9 50e-6 0.3e-9 300e-6 0.3e-9)
vx x 0 0.9
vpull_x x pull_x 0
ipull_x pull_x 0 pwl(0 0 10e-6 39.6e-9 40e-6 39.6e-9 50e-6 -0.5e-9 300e-6 -0.5e-9)
vd1 d1 0 0.6
vpull_d1 d1 pull_d1 0
ipull_d1 pull_d1 0 pwl(0 0 300e-6 0)
vstartup vdd startup_vdd 0
istartup startup_vdd 0 pwl(0 0 10e-6 300e-9 50e-6 30e-9 300e-6 30e-9)

.control
set vref_dc = 1.2
set supply = 1.8
* bench block settling
* bench block startup
.endc
.end

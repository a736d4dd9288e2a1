Start-up release case: dt_startup alone at tt, 27 C and 1.8 V, with sense and vctat held

* SENSE_V and VCTAT_V are set by the test for each case
vsupply vdd 0 1.8
vpull_up vdd startup_vdd 0
vsense sense 0 SENSE_V
vvctat vctat 0 VCTAT_V

* pull terminals held at the op-amp's usual levels, read through 0 V sources
vgate gate 0 0.8
vpull_gate gate pull_gate 0
vx x 0 0.8
vpull_x x pull_x 0
vd1 d1 0 0.8
vpull_d1 d1 pull_d1 0
xstartup startup_vdd 0 vctat sense pull_gate pull_x pull_d1 dt_startup

.control
op
let pull_na = (i(vpull_gate) + i(vpull_x) + i(vpull_d1))*1e9
let pull_up_na = i(vpull_up)*1e9
let en_v = v(xstartup.en)
print pull_na pull_up_na en_v
.endc
.end

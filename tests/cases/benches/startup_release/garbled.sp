Start-up release case: a pull current that is no number, which the reader must refuse

vsupply vdd 0 1.8
vpull_up vdd startup_vdd 0
vsense sense 0 SENSE_V
vvctat vctat 0 VCTAT_V
vgate gate 0 0.8
vpull_gate gate pull_gate 0
vx x 0 0.8
vpull_x x pull_x 0
vd1 d1 0 0.8
vpull_d1 d1 pull_d1 0
xstartup startup_vdd 0 vctat sense pull_gate pull_x pull_d1 dt_startup

.control
op
let pull_up_na = i(vpull_up)*1e9
print pull_up_na
echo "pull_na = 3.1e2x"
echo "en_v = 0.5"
.endc
.end

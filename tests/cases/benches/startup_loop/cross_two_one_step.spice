* below the bus, above it from 0.435 to 0.465 V, below again: both crossings lie between the points at 0.4 and 0.5 V
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bgl gl 0 v = v(gbus) + pwl(v(gbus), 0, -0.1, 0.42, -0.1, 0.45, 0.1, 0.48, -0.1, 1.8, -0.1)

.control
* bench block crossings
.endc
.end

* below the bus, above it from 0.7 to 1.3 V, below again
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bgl gl 0 v = v(gbus) + pwl(v(gbus), 0, -0.2, 0.6, -0.2, 0.8, 0.2, 1.2, 0.2, 1.4, -0.2, 1.8, -0.2)

.control
* bench block crossings
.endc
.end

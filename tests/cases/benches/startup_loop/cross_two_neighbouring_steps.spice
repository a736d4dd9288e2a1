* below the bus, above it from 0.47 to 0.53 V, below again: the two crossings lie on either side of the point at 0.5 V
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bgl gl 0 v = v(gbus) + pwl(v(gbus), 0, -0.1, 0.44, -0.1, 0.5, 0.1, 0.56, -0.1, 1.8, -0.1)

.control
* bench block crossings
.endc
.end

* below the bus, on it from 0.888 to 0.912 V, above it below 0.888 V
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bgl gl 0 v = v(gbus) + -max(v(gbus) - 0.912, 0) - min(v(gbus) - 0.888, 0)

.control
* bench block crossings
.endc
.end

* below the bus, touching it from 0.888 to 0.912 V
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bgl gl 0 v = v(gbus) + -max(abs(v(gbus) - 0.9) - 0.012, 0)

.control
* bench block crossings
.endc
.end

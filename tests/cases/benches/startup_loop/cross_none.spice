* the op-amp's output below the bus everywhere
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bgl gl 0 v = v(gbus) + -0.1

.control
* bench block crossings
.endc
.end

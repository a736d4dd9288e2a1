* one crossing, but the op-amp's output is named out
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bout out 0 v = v(gbus) + pwl(v(gbus), 0, 0.5023, 1.8, -1.2977)

.control
* bench block crossings
.endc
.end

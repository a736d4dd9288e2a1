* one crossing, at 0.5023 V
vsupply vdd 0 dc 1.8
vbus gbus 0 dc 1.8
bgl gl 0 v = v(gbus) + pwl(v(gbus), 0, 0.5023, 1.8, -1.2977)

.control
* bench block crossings
.endc
.end

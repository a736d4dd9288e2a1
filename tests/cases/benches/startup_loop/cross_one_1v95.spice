* one crossing, at 0.5023 V, on a supply of 1.95 V that 100 mV steps do not divide
vsupply vdd 0 dc 1.95
vbus gbus 0 dc 1.95
bgl gl 0 v = v(gbus) + pwl(v(gbus), 0, 0.5023, 1.95, -1.4477)

.control
* bench block crossings
.endc
.end

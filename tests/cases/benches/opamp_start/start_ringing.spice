* currents that alternate by some 200 nA from one 0.5 us step to the next over the last 30 us
vsupply vdd ramp dc 1.8
vramp ramp 0 dc 0 pwl(0 0 1 0)
vvref vref 0 1.2

* pull-down terminals on a held gate line, x and d1, and the start-up's own supply
* Their means over the last 20 us are 0.5 nA, -0.3 nA, 0 and 35 nA.
vgl gl 0 0.5
vpull_gate gl pull_gate 0
ipull_gate pull_gate 0 pwl(0 0 10.0e-6 1.5e-07 270.0e-6 1.5e-07 270.5e-6 2.005e-07 271.0e-6 -1.995e-07 271.5e-6 2.005e-07 272.0e-6 -1.995e-07 272.5e-6 2.005e-07 273.0e-6 -1.995e-07 273.5e-6 2.005e-07 274.0e-6 -1.995e-07 274.5e-6 2.005e-07 275.0e-6 -1.995e-07 275.5e-6 2.005e-07 276.0e-6 -1.995e-07 276.5e-6 2.005e-07 277.0e-6 -1.995e-07 277.5e-6 2.005e-07 278.0e-6 -1.995e-07 278.5e-6 2.005e-07 279.0e-6 -1.995e-07 279.5e-6 2.005e-07 280.0e-6 -1.995e-07 280.5e-6 2.005e-07 281.0e-6 -1.995e-07 281.5e-6 2.005e-07 282.0e-6 -1.995e-07 282.5e-6 2.005e-07 283.0e-6 -1.995e-07 283.5e-6 2.005e-07 284.0e-6 -1.995e-07 284.5e-6 2.005e-07 285.0e-6 -1.995e-07 285.5e-6 2.005e-07 286.0e-6 -1.995e-07 286.5e-6 2.005e-07 287.0e-6 -1.995e-07 287.5e-6 2.005e-07 288.0e-6 -1.995e-07 288.5e-6 2.005e-07 289.0e-6 -1.995e-07 289.5e-6 2.005e-07 290.0e-6 -1.995e-07 290.5e-6 2.005e-07 291.0e-6 -1.995e-07 291.5e-6 2.005e-07 292.0e-6 -1.995e-07 292.5e-6 2.005e-07 293.0e-6 -1.995e-07 293.5e-6 2.005e-07 294.0e-6 -1.995e-07 294.5e-6 2.005e-07 295.0e-6 -1.995e-07 295.5e-6 2.005e-07 296.0e-6 -1.995e-07 296.5e-6 2.005e-07 297.0e-6 -1.995e-07 297.5e-6 2.005e-07 298.0e-6 -1.995e-07 298.5e-6 2.005e-07 299.0e-6 -1.995e-07 299.5e-6 2.005e-07 300.0e-6 -1.995e-07)
vx x 0 0.9
vpull_x x pull_x 0
ipull_x pull_x 0 pwl(0 0 10.0e-6 1e-07 270.0e-6 1e-07 270.5e-6 -1.503e-07 271.0e-6 1.497e-07 271.5e-6 -1.503e-07 272.0e-6 1.497e-07 272.5e-6 -1.503e-07 273.0e-6 1.497e-07 273.5e-6 -1.503e-07 274.0e-6 1.497e-07 274.5e-6 -1.503e-07 275.0e-6 1.497e-07 275.5e-6 -1.503e-07 276.0e-6 1.497e-07 276.5e-6 -1.503e-07 277.0e-6 1.497e-07 277.5e-6 -1.503e-07 278.0e-6 1.497e-07 278.5e-6 -1.503e-07 279.0e-6 1.497e-07 279.5e-6 -1.503e-07 280.0e-6 1.497e-07 280.5e-6 -1.503e-07 281.0e-6 1.497e-07 281.5e-6 -1.503e-07 282.0e-6 1.497e-07 282.5e-6 -1.503e-07 283.0e-6 1.497e-07 283.5e-6 -1.503e-07 284.0e-6 1.497e-07 284.5e-6 -1.503e-07 285.0e-6 1.497e-07 285.5e-6 -1.503e-07 286.0e-6 1.497e-07 286.5e-6 -1.503e-07 287.0e-6 1.497e-07 287.5e-6 -1.503e-07 288.0e-6 1.497e-07 288.5e-6 -1.503e-07 289.0e-6 1.497e-07 289.5e-6 -1.503e-07 290.0e-6 1.497e-07 290.5e-6 -1.503e-07 291.0e-6 1.497e-07 291.5e-6 -1.503e-07 292.0e-6 1.497e-07 292.5e-6 -1.503e-07 293.0e-6 1.497e-07 293.5e-6 -1.503e-07 294.0e-6 1.497e-07 294.5e-6 -1.503e-07 295.0e-6 1.497e-07 295.5e-6 -1.503e-07 296.0e-6 1.497e-07 296.5e-6 -1.503e-07 297.0e-6 1.497e-07 297.5e-6 -1.503e-07 298.0e-6 1.497e-07 298.5e-6 -1.503e-07 299.0e-6 1.497e-07 299.5e-6 -1.503e-07 300.0e-6 1.497e-07)
vd1 d1 0 0.6
vpull_d1 d1 pull_d1 0
ipull_d1 pull_d1 0 pwl(0 0 300e-6 0)
vstartup vdd startup_vdd 0
istartup startup_vdd 0 pwl(0 0 10.0e-6 3e-08 270.0e-6 3e-08 270.5e-6 2.35e-07 271.0e-6 -1.65e-07 271.5e-6 2.35e-07 272.0e-6 -1.65e-07 272.5e-6 2.35e-07 273.0e-6 -1.65e-07 273.5e-6 2.35e-07 274.0e-6 -1.65e-07 274.5e-6 2.35e-07 275.0e-6 -1.65e-07 275.5e-6 2.35e-07 276.0e-6 -1.65e-07 276.5e-6 2.35e-07 277.0e-6 -1.65e-07 277.5e-6 2.35e-07 278.0e-6 -1.65e-07 278.5e-6 2.35e-07 279.0e-6 -1.65e-07 279.5e-6 2.35e-07 280.0e-6 -1.65e-07 280.5e-6 2.35e-07 281.0e-6 -1.65e-07 281.5e-6 2.35e-07 282.0e-6 -1.65e-07 282.5e-6 2.35e-07 283.0e-6 -1.65e-07 283.5e-6 2.35e-07 284.0e-6 -1.65e-07 284.5e-6 2.35e-07 285.0e-6 -1.65e-07 285.5e-6 2.35e-07 286.0e-6 -1.65e-07 286.5e-6 2.35e-07 287.0e-6 -1.65e-07 287.5e-6 2.35e-07 288.0e-6 -1.65e-07 288.5e-6 2.35e-07 289.0e-6 -1.65e-07 289.5e-6 2.35e-07 290.0e-6 -1.65e-07 290.5e-6 2.35e-07 291.0e-6 -1.65e-07 291.5e-6 2.35e-07 292.0e-6 -1.65e-07 292.5e-6 2.35e-07 293.0e-6 -1.65e-07 293.5e-6 2.35e-07 294.0e-6 -1.65e-07 294.5e-6 2.35e-07 295.0e-6 -1.65e-07 295.5e-6 2.35e-07 296.0e-6 -1.65e-07 296.5e-6 2.35e-07 297.0e-6 -1.65e-07 297.5e-6 2.35e-07 298.0e-6 -1.65e-07 298.5e-6 2.35e-07 299.0e-6 -1.65e-07 299.5e-6 2.35e-07 300.0e-6 -1.65e-07)

.control
set vref_dc = 1.2
set supply = 1.8
* bench block settling
* bench block startup
.endc
.end

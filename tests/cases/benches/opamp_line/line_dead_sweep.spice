* vref that the sweep finds dead from 1.4 V on, against an operating point found alive at 1.8 V
.param base=1.2
.param slope=1e-3
.param threshold=0.81
.param offset_low_mv=0
.param offset_high_mv=0
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)

* vref holds at 0 or at base + slope*(vdd - 1.4), and falls back to 0 from below the threshold
cref vref 0 1p
bhold 0 vref i = 1e-6*v(vref)*(v(vref) - {threshold})*({base} + {slope}*(v(vdd) - 1.4) - v(vref))
vva va 0 0.6
vvb vb va 0

* The sweep's first point starts from zero, where vref = 0 is a solution, and each later one from the point before.
.control
set vref_dc = 1.2004
let vref_dc = 1.2004
set op_plot = $curplot
set supply = 1.8
* bench block line_regulation
.endc
.end

* flat vref 10.5 uV above the operating point's
.param base=1.2
.param slope=0
.param peak=1.95
.param offset_low_mv=0.1
.param offset_high_mv=0.1
vsupply vdd ramp dc 1.8 ac 0
vramp ramp 0 dc 0 pwl(0 0 1 0)

* vref falls away on both sides of its peak, and the offset moves linearly from 1.4 V to 1.95 V
bvref vref 0 v = {base} - {slope}*abs(v(vdd) - {peak})
vva va 0 0.6
bvb vb va v = ({offset_low_mv} + ({offset_high_mv} - {offset_low_mv})*(v(vdd) - 1.4)/0.55)*1e-3

.control
set vref_dc = "1.1999895"
let vref_dc = 1.1999895
set op_plot = $curplot
set supply = 1.8
* bench block line_regulation
.endc
.end

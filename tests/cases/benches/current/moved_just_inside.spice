* the current's second point 19.5 uV above the operating point's vref
vsupply vdd 0 dc 1.8
xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6

.subckt dt_reference vdd vss vref ibias
vva va vss 0.6
vvb vb va 0.05m
vvref vref vss 0.6000195
rload vdd vss 180k
.ends dt_reference

.control
* the operating point's plot, as if it had come from the transient fallback
let vref_dc = 0.6
let op_fallback = 1
set op_plot = $curplot
* bench block current
.endc
.end

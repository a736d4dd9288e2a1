PMOS mirror bench: output matching and output resistance

vsupply vdd 0 {vdd}
xdut vdd gate cascode out_a out_b out_c out_d out_e dt_pmos_mirror
vcascode cascode 0 0

* gate line
* The diode is a unit fed with the core's PTAT current, 0.95 uA at 300.15 K.
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=15 nf=4
bbias gate 0 i = 0.95u*(temper + 273.15)/300.15

* outputs at the core's node voltage
bhold hold 0 v = pwl(temper, -40, 0.80, 27, 0.68, 125, 0.49)
vout_a out_a hold 0
vout_b out_b hold 0
vout_c out_c hold dc 0 ac 1
vout_d out_d hold 0
vout_e out_e hold 0

.options gmin=1e-12 reltol=1e-6
.control
let gate_transient = 0

* transient operating point
optran 0 0 0 2u 300u 0
op
let gate_transient[0] = v(gate)
let gate_v = v(gate)
let unit_gm_id = @m.xdiode.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdiode.msky130_fd_pr__pfet_01v8[id])
print gate_v unit_gm_id

* output resistance of out_c
* We take it from AC at 1 Hz rather than from two DC points. A cascoded output
* reaches hundreds of gigaohms, so 10 mV would move its current by less than reltol.
ac lin 1 1 1
let rout_c_mohm = -1/real(i(vout_c))/1e6
print rout_c_mohm

* currents by gmin stepping
* After the transient operating point, source currents still carry its last step,
* so the currents come from a second operating point, and the gate's move is printed.
optran 1 1 1 100n 10u 0
option noopiter
op
let current_mean = (i(vout_a) + i(vout_b) + i(vout_c) + i(vout_d) + i(vout_e))/5
let out_a_error_pct = (i(vout_a)/current_mean - 1)*100
let out_b_error_pct = (i(vout_b)/current_mean - 1)*100
let out_c_error_pct = (i(vout_c)/current_mean - 1)*100
let out_d_error_pct = (i(vout_d)/current_mean - 1)*100
let out_e_error_pct = (i(vout_e)/current_mean - 1)*100
let ab_error_pct = (i(vout_b)/i(vout_a) - 1)*100
let gate_shift_uv = abs(v(gate) - gate_transient)*1e6
print out_a_error_pct out_b_error_pct out_c_error_pct out_d_error_pct out_e_error_pct
print ab_error_pct gate_shift_uv
.endc
.end

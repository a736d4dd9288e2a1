Op-amp card bench: settling and loop gain with res_xhigh_po's sheet resistance scaled by its card's TC

* benches/card_tc.py runs this deck after a header in which the kit's sheet resistance of
* res_xhigh_po carries the model card's TC, which ngspice does not apply. The deck can't scale it
* itself, because ngspice keeps the kit's value against any later .param or alterparam.

* supply: vsupply sets the DC level, and vramp adds the cold start's ramp. A transient operating
* point holds a source with a time function at its value at time zero, so the level is never set
* through vramp.
vsupply vdd ramp dc {vdd}
vramp ramp 0 dc 0 pwl(0 0 1 0)

* op-amp: vb on the non-inverting input (M1, diode side), va on the inverting one
xop vdd 0 vb va gl dt_opamp

* loop opening for the AC runs, a series voltage and a shunt current
vinj gbus gl dc 0 ac 0
iinj 0 gl dc 0 ac 0

* five mirror units on the gate bus, cascode gates on vss
xmirror vdd gbus 0 va vb vptat vctat ibias dt_pmos_mirror
vibias ibias 0 0.6

* core: Q1 and Q8 in the array, R2 and R5, the divider, and Q3 as one kit PNP
xpnp va vc 0 dt_pnp_array
xcore vb vc vptat 0 0 dt_resistor_core
xdivider vctat vref vref vptat 0 dt_resistor_divider
xq3 0 0 vctat sky130_fd_pr__pnp_05v5_W3p40L3p40
cload vref 0 1p

* start-up on a supply pin of its own, sensing the op-amp's n6, pulling the gate line, x and d1
* Its own current and its pull currents are read through the 0 V sources.
vstartup vdd startup_vdd 0
xstartup startup_vdd 0 vctat xop.n6 pull_gate pull_x pull_d1 dt_startup
vpull_gate gl pull_gate 0
vpull_x xop.x pull_x 0
vpull_d1 xop.d1 pull_d1 0

* noopiter: direct iteration failed at every operating point and sweep point of our runs on this
* block, and at one sweep point it first overflowed the body model of res_xhigh_po, an ngspice error
* that voids the run (signoff run of 2026-12-26, opamp_line at fs_cold, -40 C). Gmin stepping from
* the start avoids it.
.options gmin=1e-12 reltol=1e-6 noopiter
.control
* block operating_point
* A plain op first. Its gmin stepping can land on a false point of the resistor model's voltage
* coefficient (vref at -12.6 kV in one mismatch sample of our runs) or on a dead state, so a point
* with vref outside 0.3 to 1.5 V or an input difference above 5 mV is taken again from a 300 us
* transient from zero, as every point was before the start-up was drawn. The transient then stays
* set for every later op of the run. op_fallback tells which way the point came.
op
let op_fallback = 0
if (v(vref) lt 0.3) or (v(vref) gt 1.5) or (abs(v(vb) - v(va)) gt 5e-3)
  optran 0 0 0 2u 300u 0
  op
  let op_fallback = 1
end
let gate_v = v(gl)
let tail_v = v(xop.tail)
let pair_v = v(xop.x) - v(xop.tail)
let offset_mv = (v(vb) - v(va))*1000
let vref = v(vref)
print gate_v tail_v pair_v offset_mv vref op_fallback
let vref_dc = v(vref)
let supply = v(vdd)
set op_plot = $curplot
set vref_dc = "$&vref_dc"
set supply = "$&supply"
* end block operating_point

* block loop_gain
* The gate bus holds about 20 pF of gates, and the gate line is no stiff source near unity, so a
* voltage injection alone would leave the gate line's pole out. A second run injects a current,
* and Middlebrook's formula gives the loop gain with the bus load in place.
alter vinj ac = 1
ac dec 20 10 100meg
let voltage_loop = -v(gl)/v(gbus)
set voltage_loop = "{$curplot}.voltage_loop"
* i(vinj) runs from gbus to gl, so the current into the bus is its negative
let capacitance = -imag(i(vinj)/v(gbus))/(2*pi*frequency)*1e12
meas ac gate_bus_pf find capacitance at=1k
print gate_bus_pf
alter vinj ac = 0

alter iinj ac = 1
ac dec 20 10 100meg
let bus_current = -i(vinj)
let current_loop = (1 - bus_current)/bus_current
let voltage_loop = $voltage_loop
let loop = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
let magnitude = db(loop)
* A loop that is positive at 10 Hz starts its phase near 180 degrees. It is moved down a turn,
* so that its margin comes out negative.
let phase = 180/pi*cph(loop)
let turns = phase[0] gt 90
let margin = 180 + phase - 360*turns
meas ac loop_gain_db find magnitude at=10
* A loop that never crosses 0 dB has no unity-gain frequency, and its measure would fail and void
* the run. It is printed as 0 Hz with a margin of -180 degrees instead, which fails the row.
if (minimum(magnitude) ge 0) or (maximum(magnitude) le 0)
  let unity_hz = 0
  let phase_margin_deg = -180
else
  meas ac unity_hz when magnitude=0
  meas ac phase_margin_deg find margin when magnitude=0
end
print loop_gain_db unity_hz phase_margin_deg
alter iinj ac = 0
* end block loop_gain

* block settling
* cold start on a 10 us ramp: the transient's own operating point is taken at the DC value of 0 V
alter vsupply dc = 0
alter @vramp[pwl] = [ 0 0 10u $supply ]
option reltol=1e-4
option noinit
tran 0.5u 300u 0 0.5u
* Settling ends where vref last enters the band of 1% around the operating point, interpolated
* between the last sample outside the band and the next one. A vref that is still outside the
* band at 300 us gives 300, and one that never leaves it gives 0.
let excess = abs(v(vref) - $vref_dc) - 0.01*$vref_dc
let outside = excess gt 0
let sample = vector(length(time))
let last = maximum(sample*outside)
let count = length(time)
if maximum(outside) eq 0
  let settle_us = 0
else
  if last ge count - 1
    let settle_us = 300
  else
    let next = last + 1
    let settle_us = (time[last] + (time[next] - time[last])*excess[last]/(excess[last] - excess[next]))*1e6
  end
end
print settle_us
* end block settling
.endc
.end

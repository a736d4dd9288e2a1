Op-amp start bench: cold start of dt_opamp and the core with the start-up circuit

* supply: vsupply sets the DC level, and vramp adds the cold start's ramp. A transient operating
* point holds a source with a time function at its value at time zero, so the level is never set
* through vramp.
vsupply vdd ramp dc {vdd}
vramp ramp 0 dc 0 pwl(0 0 1 0)

* op-amp: vb on the non-inverting input (M1, diode side), va on the inverting one
xop vdd 0 vb va gl dt_opamp

* five mirror units on the gate line, cascode gates on vss
xmirror vdd gl 0 va vb vptat vctat ibias dt_pmos_mirror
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

* block agreement
* the plain op against the mean of vref over the last 20 us of the cold start
* The op's vref is read from its own plot, because the string $vref_dc holds six digits only,
* which rounds by up to 5 uV.
meas tran vref_end avg v(vref) from=280u to=300u
let op_agreement_uv = abs(vref_end - {$op_plot}.vref_dc)*1e6
print op_agreement_uv
* end block agreement

* block startup
* fire time: the summed pull first reaches 100 nA, interpolated from the sample before
let pull = i(vpull_gate) + i(vpull_x) + i(vpull_d1)
let reached = pull ge 1e-7
let sample = vector(length(time))
let first = minimum(sample + length(time)*(1 - reached))
if maximum(reached) eq 0
  let startup_fire_us = 300
else
  if first eq 0
    let startup_fire_us = 0
  else
    let before = first - 1
    let startup_fire_us = (time[before] + (time[first] - time[before])*(1e-7 - pull[before])/(pull[first] - pull[before]))*1e6
  end
end

* own current and leak at the end of the cold start
* At the end of the run the source currents alternate from one time point to the next, by up to
* 200 nA at ff_highres_hot and -40 C. That is the trapezoidal rule ringing, not the circuit. The
* mean over the last 20 us takes it out, because meas integrates each interval as the mean of its
* two ends. Gear integration shows no such ringing, but it also damps real oscillations, which the
* settling must see.
meas tran supply_end avg i(vstartup) from=280u to=300u
meas tran gate_end avg i(vpull_gate) from=280u to=300u
meas tran x_end avg i(vpull_x) from=280u to=300u
meas tran d1_end avg i(vpull_d1) from=280u to=300u
let startup_idd_na = supply_end*1e9
let leaks = vector(3)
let leaks[0] = abs(gate_end)*1e9
let leaks[1] = abs(x_end)*1e9
let leaks[2] = abs(d1_end)*1e9
let startup_leak_na = maximum(leaks)
print startup_fire_us startup_idd_na startup_leak_na
* end block startup
.endc
.end

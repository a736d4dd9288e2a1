Reference start-up bench: cold start of dt_reference on a 10 us supply ramp

* supply: vsupply sets the DC level, and vramp adds the cold start's ramp. A transient operating
* point holds a source with a time function at its value at time zero, so the level is never set
* through vramp.
vsupply vdd ramp dc {vdd}
vramp ramp 0 dc 0 pwl(0 0 1 0)

xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6
cload vref 0 1p

* noopiter: direct iteration failed at every operating point and sweep point of our runs on this
* block, and at one sweep point it first overflowed the body model of res_xhigh_po, an ngspice error
* that voids the run (signoff run of 2026-12-26, opamp_line at fs_cold, -40 C). Gmin stepping from
* the start avoids it.
.options gmin=1e-12 reltol=1e-6 noopiter
.control
* block reference_operating_point
* A plain op first, with the fallback of the op-amp's benches: a point with vref outside 0.3 to
* 1.5 V or an input difference above 5 mV is taken again from a 300 us transient from zero, which
* then stays set for every later op of the run.
op
let op_fallback = 0
if (v(vref) lt 0.3) or (v(vref) gt 1.5) or (abs(v(xref.vb) - v(xref.va)) gt 5e-3)
  optran 0 0 0 2u 300u 0
  op
  let op_fallback = 1
end
let vref_op = v(vref)
let balance_mv = (v(xref.vb) - v(xref.va))*1000
print vref_op balance_mv op_fallback
let vref_dc = v(vref)
let supply = v(vdd)
set op_plot = $curplot
set vref_dc = "$&vref_dc"
set supply = "$&supply"
* end block reference_operating_point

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

Reference temperature bench: vref of dt_reference from -40 to 125 C

vsupply vdd 0 dc {vdd}

xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6
cload vref 0 1p

* noopiter: direct iteration failed at every operating point and sweep point of our runs on this
* block, and at one sweep point it first overflowed the body model of res_xhigh_po, an ngspice error
* that voids the run (signoff run of 2026-12-26, opamp_line at fs_cold, -40 C). Gmin stepping from
* the start avoids it.
.options gmin=1e-12 reltol=1e-6 noopiter
.control
* block temperature_points
* One plain op per 15 C, each with the operating point's fallback to a 300 us transient from zero.
* The temperature is set with option temp, which overrides the run's own .temp, and never with a
* reset inside the loop, because reset returns to 27 C. A DC sweep of temper gave vref 0.6 mV low
* at 125 C. ngspice logs each point's "Doing analysis at TEMP".
setplot new
set temp_plot = $curplot
let point_temp = -40 + 15*vector(12)
let point_vref = vector(12)
let point_balance = vector(12)
let point_fallback = vector(12)
let point = 0
while point lt 12
  let level = point_temp[point]
  option temp = $&level
  op
  let here_fallback = 0
  if (v(vref) lt 0.3) or (v(vref) gt 1.5) or (abs(v(xref.vb) - v(xref.va)) gt 5e-3)
    optran 0 0 0 2u 300u 0
    op
    let here_fallback = 1
  end
  let here_vref = v(vref)
  let here_balance = v(xref.vb) - v(xref.va)
  set here_plot = $curplot
  setplot $temp_plot
  let point_vref[point] = {$here_plot}.here_vref
  let point_balance[point] = {$here_plot}.here_balance*1000
  let point_fallback[point] = {$here_plot}.here_fallback
  let point = point + 1
end
print point_temp point_vref point_balance point_fallback

* box method over the 165 C span, and 1000 where the points don't span it
let vref_min = minimum(point_vref)
let vref_max = maximum(point_vref)
let tc_ppm = (vref_max - vref_min)/(mean(point_vref)*165)*1e6
let last = length(point_temp) - 1
if (abs(point_temp[0] + 40) gt 1e-9) or (abs(point_temp[last] - 125) gt 1e-9)
  let tc_ppm = 1000
end
let balance_mv = maximum(abs(point_balance))
print tc_ppm vref_min vref_max balance_mv
* end block temperature_points
.endc
.end

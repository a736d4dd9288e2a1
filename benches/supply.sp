Reference supply bench: vref of dt_reference from 1.2 to 1.95 V

vsupply vdd 0 dc {vdd}

xref vdd 0 vref ibias dt_reference
vibias ibias 0 0.6
cload vref 0 1p

* noopiter: direct iteration failed at every operating point and sweep point of our runs on this
* block, and at one sweep point it first overflowed the body model of res_xhigh_po, an ngspice error
* that voids the run (signoff run of 2026-12-26, opamp_line at fs_cold, -40 C). Gmin stepping from
* the start avoids it.
.options gmin=1e-12 reltol=1e-6 noopiter
* gminfactor: at ss, -40 C and 1.8 V the dynamic gmin stepping with its default factor of 10
* overflowed the body model of res_xhigh_po ("out of range for ^"), an ngspice error that voids the
* run (signoff sim of supply, 2026-12-26). A factor of 5 reaches the same point without it.
.options gminfactor=5
.control
* block supply_points
* One plain op per supply, each with the operating point's fallback, at the run's temperature.
* There is no DC sweep, because a sweep of the supply landed on a false point in the op-amp's line
* bench. 1.2 V comes last: the loop can't hold its balance there at -40 C, so the fallback's
* transient, which stays set for every later op, would otherwise slow the other points.
setplot new
set supply_plot = $curplot
let point_supply = 1.4 + 0.05*vector(13)
let point_supply[12] = 1.2
let point_vref = vector(13)
let point_balance = vector(13)
let point_fallback = vector(13)
let point = 0
while point lt 13
  let level = point_supply[point]
  alter vsupply dc = $&level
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
  setplot $supply_plot
  let point_vref[point] = {$here_plot}.here_vref
  let point_balance[point] = {$here_plot}.here_balance*1000
  let point_fallback[point] = {$here_plot}.here_fallback
  let point = point + 1
end
print point_supply point_vref point_balance point_fallback

* The points at 1.2, 1.4 and 1.8 V are found by their supply, and a figure whose point is missing
* is printed as 1000, which fails its row.
let wanted_supply = vector(3)
let wanted_supply[0] = 1.2
let wanted_supply[1] = 1.4
let wanted_supply[2] = 1.8
let found = vector(3)
let found_vref = vector(3)
let found_balance = vector(3)
let wanted = 0
while wanted lt 3
  let matched = abs(point_supply - wanted_supply[wanted]) lt 1e-6
  let found[wanted] = maximum(matched)
  let index = maximum(vector(13)*matched)
  let found_vref[wanted] = point_vref[index]
  let found_balance[wanted] = point_balance[index]
  let wanted = wanted + 1
end
let vref_shift_pct = abs(found_vref[1] - found_vref[2])/found_vref[2]*100
let vref_shift_1v2_pct = abs(found_vref[0] - found_vref[2])/found_vref[2]*100
let balance_1v2_mv = found_balance[0]
if (found[1] eq 0) or (found[2] eq 0)
  let vref_shift_pct = 1000
end
if (found[0] eq 0) or (found[2] eq 0)
  let vref_shift_1v2_pct = 1000
  let balance_1v2_mv = 1000
end

* line regulation and balance over the twelve points from 1.4 to 1.95 V
let line_vref = point_vref[0,11]
let line_reg_mv_per_v = (maximum(line_vref) - minimum(line_vref))/0.55*1000
let balance_mv = maximum(abs(point_balance[0,11]))
if (abs(point_supply[0] - 1.4) gt 1e-6) or (abs(point_supply[11] - 1.95) gt 1e-6)
  let line_reg_mv_per_v = 1000
  let balance_mv = 1000
end
print vref_shift_pct line_reg_mv_per_v vref_shift_1v2_pct balance_mv balance_1v2_mv
* end block supply_points
.endc
.end

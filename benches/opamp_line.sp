Op-amp line bench: vref of dt_opamp and the core over the supply range

* supply
vsupply vdd 0 dc {vdd}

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

* block line_regulation
* peak-to-peak of vref from 1.4 to 1.95 V over 0.55 V, and the largest input difference
* Each supply takes a plain op of its own, with the operating point's fallback. A DC sweep of the
* supply landed on a false point at tt, -40 C in our runs (vref some kilovolts off), and it can't take a
* point again. The point at the corner's own supply must lie within 10 uV of the operating point's,
* and a larger move is printed as a line regulation of 1000. The operating point's vref is read
* from its own plot, because the string $vref_dc holds six digits only, which rounds by up to 5 uV.
set line_plot = $curplot
let sweep_supply = 1.4 + 0.05*vector(12)
let sweep_vref = vector(12)
let sweep_offset = vector(12)
let point = 0
while point lt 12
  let level = sweep_supply[point]
  alter vsupply dc = $&level
  op
  if (v(vref) lt 0.3) or (v(vref) gt 1.5) or (abs(v(vb) - v(va)) gt 5e-3)
    optran 0 0 0 2u 300u 0
    op
  end
  let here_vref = v(vref)
  let here_offset = v(vb) - v(va)
  set here_plot = $curplot
  setplot $line_plot
  let sweep_vref[point] = {$here_plot}.here_vref
  let sweep_offset[point] = {$here_plot}.here_offset
  let point = point + 1
end
let matched = abs(sweep_supply - $supply) lt 1e-6
let index = maximum(vector(length(sweep_supply))*matched)
if maximum(matched) eq 0
  let line_moved_uv = 1e6
else
  let line_moved_uv = abs(sweep_vref[index] - {$op_plot}.vref_dc)*1e6
end
let line_reg_mv_per_v = (maximum(sweep_vref) - minimum(sweep_vref))/0.55*1000
if line_moved_uv gt 10
  let line_reg_mv_per_v = 1000
end
let line_offset_mv = maximum(abs(sweep_offset))*1000
print line_moved_uv line_reg_mv_per_v line_offset_mv
* end block line_regulation
.endc
.end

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
* A plain op. With dt_startup in the deck the block has no DC state without current, and op
* lands on the point of the 300 us transient from zero (design review U1). The cold-start bench
* holds the two against each other at its 63 conditions.

* block operating_point
op
let gate_v = v(gl)
let tail_v = v(xop.tail)
let pair_v = v(xop.x) - v(xop.tail)
let offset_mv = (v(vb) - v(va))*1000
let vref = v(vref)
print gate_v tail_v pair_v offset_mv vref
let vref_dc = v(vref)
let supply = v(vdd)
set op_plot = $curplot
set vref_dc = "$&vref_dc"
set supply = "$&supply"
* end block operating_point

* block line_regulation
* peak-to-peak of vref from 1.4 to 1.95 V over 0.55 V, and the largest input difference
* Each point of the sweep starts from the one before, the first from the operating point. A sweep
* would carry a dead state across the whole range, so its vref at the corner's own supply must lie
* within 10 uV of the plain op's at that supply, and a larger move is printed as a line regulation
* of 1000. The op's vref is read from its own plot, because the string $vref_dc holds six digits
* only, which rounds by up to 5 uV.
dc vsupply 1.4 1.95 0.05
let sweep_vref = v(vref)
let sweep_supply = v(vdd)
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
let line_offset_mv = maximum(abs(v(vb) - v(va)))*1000
print line_moved_uv line_reg_mv_per_v line_offset_mv
* end block line_regulation
.endc
.end

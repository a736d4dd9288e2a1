Reference current bench: supply current of dt_reference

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

* block current
* A plain op is a DC solution, and its source currents hold. After the transient fallback a
* source's current still carries the transient's last step (design review S10), so the current
* then comes from a second operating point by gmin stepping, and vref_moved_uv gives how far vref
* moved between the two.
if op_fallback eq 0
  let idd_ua = -i(vsupply)*1e6
  let vref_moved_uv = 0
else
  optran 1 1 0 2u 300u 0
  op
  let idd_ua = -i(vsupply)*1e6
  let vref_moved_uv = abs(v(vref) - {$op_plot}.vref_dc)*1e6
end
print idd_ua vref_moved_uv
* end block current
.endc
.end

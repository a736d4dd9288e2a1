Start-up loop-break bench: the gate line of dt_opamp and the core opened at the mirrors' bus

* supply
vsupply vdd 0 dc {vdd}

* op-amp: vb on the non-inverting input (M1, diode side), va on the inverting one
* Its output gl carries the start-up's gate pull and nothing else.
xop vdd 0 vb va gl dt_opamp

* five mirror units on the bus, which its own source drives, cascode gates on vss
vbus gbus 0 dc {vdd}
xmirror vdd gbus 0 va vb vptat vctat ibias dt_pmos_mirror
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

.options gmin=1e-12 reltol=1e-6
.control
* No optran here. With it, every sweep point whose direct iteration failed fell back to a 300 us
* transient, which cost about 570 s of CPU a run on the extracted cells, and 21 runs would overrun
* the CI budget by themselves. Without it a failed point falls back to gmin and source stepping.
* The loop is open, so the first point (bus at vdd, core off) has no false state to land on, and a
* false point later in a sweep that changed the sign would show as an extra crossing.

* block crossings
* bus from vdd down to 0 V, then back up from where the first sweep ended, in 20 mV steps
* With the loop open, each bus voltage has a state of its own, so a DC sweep is right here. Each
* point starts from the one before, and the two directions can differ where the block has more
* than one state. Two crossings closer than one step would be missed.
let supply = @vsupply[dc]
dc vbus $&supply 0 -20m
set down_plot = $curplot
dc vbus 0 $&supply 20m
set up_plot = $curplot

* sign changes of v(gl) - v(gbus) in each sweep, and the bus voltage of the first one
* A sample at exactly zero belongs to neither side, so a touch is no crossing. No crossing
* gives a bus voltage of -1.
setplot const
let found = vector(2)
let first_v = vector(2)
let direction = 0
foreach sweep $down_plot $up_plot
  let difference = {$sweep}.gl - {$sweep}.gbus
  let bus = {$sweep}.gbus
  let crossings = 0
  let first = -1
  let side = 0
  let previous = 0
  let index = 0
  while index lt length(difference)
    if difference[index] ne 0
      let now = (difference[index] gt 0) - (difference[index] lt 0)
      if side ne 0
        if now ne side
          let crossings = crossings + 1
          if crossings eq 1
            let first = bus[previous] + (bus[index] - bus[previous])*difference[previous]/(difference[previous] - difference[index])
          end
        end
      end
      let side = now
      let previous = index
    end
    let index = index + 1
  end
  let found[direction] = crossings
  let first_v[direction] = first
  let direction = direction + 1
end
let crossings_down = found[0]
let crossings_up = found[1]
let crossing_down_v = first_v[0]
let crossing_up_v = first_v[1]
print crossings_down crossings_up crossing_down_v crossing_up_v
* end block crossings

* curves for the start-up's document, left in the run's folder
setplot $down_plot
wrdata loop_down.txt v(gl) v(gbus)
setplot $up_plot
wrdata loop_up.txt v(gl) v(gbus)
.endc
.end

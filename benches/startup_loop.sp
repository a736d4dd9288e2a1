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
* The bus is swept from vdd down to 0 V and back up, and each direction counts the sign changes of
* v(gl) - v(gbus). A coarse sweep of about 100 mV steps spans the bus, and every coarse step whose
* ends differ in sign (or where one end is exactly zero) is swept again at a fifth of that step, so
* the count runs over steps of at most 20 mV wherever the sign changes. Two crossings inside one
* coarse step that leaves the sign as it was are missed.
let supply = @vsupply[dc]
let intervals = ceil(supply/0.1)
let coarse = supply/intervals
let fine = coarse/5
let found = vector(2)
let first_v = vector(2)
let direction = 0
foreach sense -1 1
  let step = $sense*coarse
  let start = supply*(1 - $sense)/2
  let stop = supply - start + step/2
  dc vbus $&start $&stop $&step
  set coarse_plot = $curplot

  * coarse points, with the fine ones between them where the sign changes
  setplot new
  set sweep_plot = $curplot
  let length_max = 5*intervals + 1
  let bus = vector(length_max)
  let level = vector(length_max)
  let points = length({$coarse_plot}.gbus)
  let count = 0
  let index = 0
  while index lt points
    let bus[count] = {$coarse_plot}.gbus[index]
    let level[count] = {$coarse_plot}.gl[index]
    let count = count + 1
    if index lt points - 1
      let here = {$coarse_plot}.gl[index] - {$coarse_plot}.gbus[index]
      let next = {$coarse_plot}.gl[index + 1] - {$coarse_plot}.gbus[index + 1]
      if (here gt 0) - (here lt 0) ne (next gt 0) - (next lt 0)
        let fine_step = $sense*fine
        let fine_start = {$coarse_plot}.gbus[index] + fine_step
        let fine_stop = {$coarse_plot}.gbus[index + 1] - fine_step/2
        dc vbus $&fine_start $&fine_stop $&fine_step
        set fine_plot = $curplot
        setplot $sweep_plot
        let fine_points = length({$fine_plot}.gbus)
        let inner = 0
        while inner lt fine_points
          let bus[count] = {$fine_plot}.gbus[inner]
          let level[count] = {$fine_plot}.gl[inner]
          let count = count + 1
          let inner = inner + 1
        end
      end
    end
    let index = index + 1
  end
  let gbus = bus[0, count - 1]
  let gl = level[0, count - 1]
  setscale gbus

  * sign changes of v(gl) - v(gbus), and the bus voltage of the first one
  * A sample at exactly zero belongs to neither side, so a touch is no crossing. No crossing
  * gives a bus voltage of -1.
  let difference = gl - gbus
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
            let first = gbus[previous] + (gbus[index] - gbus[previous])*difference[previous]/(difference[previous] - difference[index])
          end
        end
      end
      let side = now
      let previous = index
    end
    let index = index + 1
  end

  * curves for the start-up's document, left in the run's folder
  if $sense lt 0
    wrdata loop_down.txt gl gbus
  else
    wrdata loop_up.txt gl gbus
  end
  setplot const
  let found[direction] = {$sweep_plot}.crossings
  let first_v[direction] = {$sweep_plot}.first
  let direction = direction + 1
end
let crossings_down = found[0]
let crossings_up = found[1]
let crossing_down_v = first_v[0]
let crossing_up_v = first_v[1]
print crossings_down crossings_up crossing_down_v crossing_up_v
* end block crossings
.endc
.end

# The start-up circuit

The reference has a state with no current. With the core off there is no ΔVBE, and the op-amp's tail, which is biased from the gate line that the op-amp drives, is off too. During a supply ramp the mirrors' 20 pF of gates carry the gate line up with `vdd`, and Cc carries `x` up with it, so nothing leaves that state by itself. `dt_startup` pulls `x`, the gate line and `d1` down until the op-amp's second stage runs, and then lets go. It works together with a small floor on the op-amp's tail, `dt_opamp_floor`, which keeps the tail alive while the loop finds its balance.

## Circuit

| Device | Kind | W / L (µm) | Drain, gate, source | Role |
|---|---|---|---|---|
| mp1, mp2 | pfet_01v8 | 0.42 / 15 each, in series | `vdd` to `en`, gates on `vctat` | DC pull-up of the control node `en` |
| mk | pfet_01v8, 4 fingers | 16 / 8 | gate `en`, source and drain on `vdd` | capacitor that couples the supply ramp into `en` |
| md | nfet_01v8 | 0.42 / 4 | `en`, `en`, `vss` | diode of the pull mirror |
| mx | nfet_01v8, 4 fingers | 10 / 4 | `pull_x`, `en`, `vss` | pulls `x` down, 23.8 times md |
| mg | nfet_01v8, 2 fingers | 5 / 4 | `pull_gate`, `en`, `vss` | pulls the gate line down, 11.9 times md |
| mr | nfet_01v8, 1 finger | 2.5 / 4 | `pull_d1`, `en`, `vss` | pulls `d1` down, 6 times md |
| ms | nfet_01v8, 2 fingers | 5 / 4 | `en`, `sense`, `vss` | the release, gated from the op-amp's `n6` |

| Port | Net in the block |
|---|---|
| `vdd`, `vss` | supplies (`vdd` is a pin of its own, so a bench can read the start-up's current) |
| `vctat` | Q3's emitter, the gates of the pull-up |
| `sense` | `n6`, the gate of M6 and M7 |
| `pull_gate`, `pull_x`, `pull_d1` | the gate line, `x` and `d1` |

`dt_opamp_floor` is six pfet_01v8 devices of W 0.42 µm and L 15 µm in series from `vdd` into `nbias`, the tail's bias diode, with every gate on `vss`. It adds about 0.1 µA to the tail, so the tail no longer collapses when the gate line rises. It is a branch of the op-amp on the op-amp's own supply, not of the start-up. The plan's budget keeps 0.4 µA in hand at res low for such a branch (design review T3).

## How it fires and releases

During the ramp mk couples the supply's rise into `en`, about 1 pF times 0.14 to 0.2 V/µs, and md clamps `en` at one gate-source voltage. The pulls copy md's current, so they sink several µA while the supply still ramps. After the ramp the pull-up keeps feeding md, with its gates on `vctat`, so it is strongest while the core is off. The pulls drag `x` down until M5 conducts, which turns M7 on and pulls the gate line, and they pull the gate line and `d1` directly as well. The pull on `d1` matters in the cold. There `d1` follows the ramp up to the supply, and without it M4 would stay off until M1's small share of the tail discharged the load's 800 µm² of gate.

ms is the same device as M6 and sits on the same gate, so it copies M5's current. Once that current exceeds the pull-up's, `en` falls to near 0 V and the pulls let go. The start-up thus releases when the second stage runs, not when `vctat` crosses a threshold. That is the difference from the plain circuit of design review S11. There the start-up let go as soon as the core carried tens of nA, with `x` far above its balance, and the starved tail then could not bring `x` back before the core decayed. An overdriven core does not release the pulls by itself. The op-amp then drives `x` up and M5 off, so ms sees no current, and the pulls act on `x` until M5 conducts again. With ms half M6's size that let a second state form at 125 °C and 1.95 V, where the pull-up's current is largest (see Study). At M6's size no such state showed in the 63 conditions of the cold start, and the loop-break sweep crosses once in each direction.

After the start the pull-up's current flows on through ms. With its gates on `vctat` it falls as the core comes up, to 25.5 nA at tt, 27 °C and 1.8 V, and it is largest at 125 °C and 1.95 V, where `vctat` is lowest (185.4 nA at ff_hot).

## Study

We sized the circuit on copies of the loop bench's extracted netlists (project main 95f8508, every corner of the locked file, -40, 27 and 125 °C, 1.4, 1.8 and 1.95 V), with a runner of our own outside the project. Each candidate took its operating point and its cold start from the bench's own blocks. These were scratch runs of 2026-12-25, not kept.

| Candidate | Conditions run | Worst settling | Where, or why it failed |
|---|---|---|---|
| Plain start-up of S11, pull-up of six pfets (L 15 µm) with gates on `vss`, sense nfet on `vctat` | 16 | not settled | 13 of 16 oscillate, tt at -40 °C and 1.8 V among them |
| Behavioural stand-in with an ideal 50 nA tail floor | 63, and 42 with the card's TC | 79.8 µs, 88.8 µs with the card's TC | ff_highres_hot, -40 °C, 1.8 V |
| Sense on `vctat`, full-swing control node, ideal 50 nA floor | 30 | not settled | a second state at -40 °C and 1.95 V (tt, ff_hot, ff_highres_hot) |
| Sense on `vctat`, pulls mirrored from a diode | 18 | 145 µs | 1.95 V, -40 °C |
| A switch that ties `x` to `d1` while the start-up acts | 54 | 81 to 300 µs | slower at every condition |
| Sense on `n6`, no floor | 63 | 118.6 µs, 131.5 µs with the card's TC | ff_highres_hot, -40 °C, 1.4 V |
| Sense on `n6` of half M6's size, ideal 50 nA floor | 63 | 84.6 µs | a second state at fs_cold, 125 °C, 1.95 V (`vref` 0.90 V), because the pull-up's current outgrew the sense |
| Sense on `n6`, no pull on the gate line | 7 | 101 µs | a second state at 125 °C and 1.95 V (`vref` 0.65 V) |
| Sense on `n6` twice M6's size | 7 | 247 µs | releases too early at 1.4 V, -40 °C |
| Pull-up gates on `vss` | 8 | | draws 180 nA at tt, 27 °C, 1.8 V |
| Sense as large as M6, ideal 50 nA floor | 63, and 42 with the card's TC | 81.5 µs, 89.1 µs | ff_highres_hot, -40 °C, 1.4 V; fire time 8.8 µs at 125 °C, 1.4 V |
| The same with the floor of six pfets instead | 7 | 90.7 µs | ff_highres_hot, -40 °C, 1.4 V |
| The same with a pull on `d1` | 8 | 77.8 µs | fires only at 10.0 µs |
| The same with mk of 16 by 8 µm instead of 8 by 8 µm (chosen) | 63, and 42 with the card's TC | 75.8 µs, 76.8 µs | sf_hot, -40 °C, 1.4 V; least phase margin 59.9° with five segments of Rz |

The tail floor costs about 2° of phase margin, because it raises the first stage's gm. With five segments of Rz the least margin fell to 59.9° at ss_lowres_cold, -40 °C and 1.95 V, and with the card's TC to 59.2°. Six segments (178 kΩ) bring it back above 60° with room, and the start-up's faster settling leaves room for the larger Rz, which slowed the stand-in bench to 104.5 µs before (see the op-amp's document). Every device size of the table ran at all seven corners without a model error before it was drawn (design review S14).

## Benches

The op-amp's bench is split so that each condition runs only the blocks that its rows need. All of them close `dt_opamp` around the core's extracted cells with `dt_startup` in place, and none holds a behavioural source.

| Bench | Blocks | Rows | Runs |
|---|---|---|---|
| `benches/opamp_loop.sp` | operating point, loop gain (Middlebrook) | opamp_phase_margin, opamp_loop_gain, opamp_gate, opamp_tail, opamp_pair, opamp_offset, opamp_vref_op_loop | 63 |
| `benches/opamp_mismatch.sp` | operating point | opamp_offset_sigma, opamp_vref_op_mismatch | 40 samples at tt |
| `benches/opamp_line.sp` | operating point, line regulation | opamp_line_regulation, opamp_line_balance, opamp_vref_op_line | 21 |
| `benches/opamp_start.sp` | operating point, cold start on a 10 µs ramp, the operating point against the cold start's end, start-up figures | opamp_settling, opamp_op_agreement, opamp_vref_op, startup_fire, startup_idd, startup_idd_tt, startup_leak; opamp_settling_corner at each corner's own supply and temperature | 70 |
| `benches/opamp_card.sp` with `benches/card_tc.py` | operating point, loop gain, cold start, with the card's TC | opamp_settling_card, opamp_phase_margin_card, opamp_vref_op_card | 42 |
| `benches/startup_loop.sp` | loop-break sweep | startup_crossings_down, startup_crossings_up | 21 |

The start-up's supply pin and its three pull terminals are fed through 0 V sources, so the cold start reads its own current and its pull currents. The fire time is where the summed pull first reaches 100 nA. The own current and the leak are the means over the last 20 µs of the 300 µs run, because a single sample of a source current there alternates from one time point to the next by up to a few hundred nA (the trapezoidal rule ringing, not the circuit).

ngspice does not apply the model card's TC of res_xhigh_po, and a deck can't change the kit's sheet-resistance parameter after signoff's header has set it (a later `.param`, one right after the include, and `alterparam` were all ignored in our tries). `card_tc.py` therefore copies the header, replaces the include of the kit's resistor parameter file with a scaled copy written into the run's folder, and runs the deck on it. The factor is 1 + tc1 (T − 25) + tc2 (T − 25)² with the card's tc1 = −1.47e-3 − 5e-7 rs and tc2 = 2.7e-6, so 1.17 at −40 °C and 0.78 at 125 °C for rs = 2000 Ω/sq.

The loop-break bench opens the gate line between the op-amp's output and the mirrors' bus, drives the bus from `vdd` down to 0 V and back up, and counts the sign changes of v(`gl`) − v(`gbus`) in each direction. It sets no `optran`, because with it every point whose direct iteration failed fell back to a 300 µs transient, about 570 s of CPU a run.

Even without it, direct iteration fails at most points of the sweep on the extracted cells, also with itl2 at 500 or reltol at 1e-4, and each such point costs about 0.5 s of gmin stepping from scratch. The bench therefore sweeps the bus in `vdd`/n steps of at most 100 mV (97.5 mV at 1.95 V) and sweeps again at a fifth of that step inside every coarse step whose ends differ in sign, so the crossing is counted and placed on steps of at most 20 mV. Both directions use the same points. Two crossings inside one coarse step that leaves the sign as it was would be missed, which a 20 mV sweep would have caught down to 20 mV apart. At the 21 conditions this took 225 s of CPU against 655 s for the 20 mV sweep, with the same crossings to within 0.1 µV except at ff_hot, where the output jumps across one step and the crossing moves by up to 10 mV (`signoff sim signoff/reference.toml startup_loop`, 2026-12-26).

## Results

All rows below come from `signoff run signoff/reference.toml` of 2026-12-26 on the extracted cells, and all are met. Each line gives the worst value over the corner's temperatures and supplies.

| Corner | Settling (µs) | With the card's TC (µs) | Least phase margin (°) | With the card's TC (°) | Latest fire (µs) | Largest own current (nA) | Largest leak (nA) |
|---|---|---|---|---|---|---|---|
| tt | 52.6 | 58.5 | 65.8 | 65.7 | 5.55 | 159.2 | 0.174 |
| ss_cold | 54.0 | 60.4 | 66.4 | 66.6 | 5.70 | 134.2 | 0.126 |
| ff_hot | 51.6 | 56.4 | 65.4 | 65.5 | 5.42 | 185.4 | 0.255 |
| sf_hot | 67.6 | 68.9 | 65.8 | 65.5 | 5.02 | 136.2 | 0.249 |
| fs_cold | 47.3 | 54.1 | 66.1 | 66.1 | 6.01 | 184.6 | 0.129 |
| ss_lowres_cold | 55.8 | 56.6 | 62.7 | 61.6 | 5.68 | 134.3 | 0.120 |
| ff_highres_hot | 58.1 | 66.3 | 68.1 | 69.0 | 5.43 | 185.3 | 0.294 |

| Row | Limit | Worst | Where |
|---|---|---|---|
| opamp_settling | at most 100 µs | 67.6 µs | sf_hot, -40 °C, 1.4 V |
| opamp_settling_card | at most 100 µs | 68.9 µs | sf_hot, -40 °C, 1.4 V |
| opamp_phase_margin | at least 60° | 62.7° | ss_lowres_cold, -40 °C, 1.95 V |
| opamp_phase_margin_card | at least 60° | 61.6° | ss_lowres_cold, 125 °C, 1.95 V |
| startup_fire | at most 10 µs | 6.01 µs | fs_cold, -40 °C, 1.4 V |
| startup_idd | at most 200 nA | 185.4 nA | ff_hot, 125 °C, 1.95 V |
| startup_idd_tt | at most 50 nA | 25.5 nA | tt, 27 °C, 1.8 V |
| startup_leak | at most 1 nA | 0.294 nA | ff_highres_hot, 125 °C, 1.95 V |
| startup_crossings_down, startup_crossings_up | exactly 1 | 1 at all 21 conditions | |

In the loop-break sweep both directions cross at the same bus voltage to within 1 µV, except at ff_hot, where they differ by about 10 mV. The picture shows the sweep at sf_hot and -40 °C, where the crossing lies nearest the bottom rail (0.175 V).

![loop-break curves at sf_hot, -40 °C](figures/startup_loop_sf_hot_cold.svg)

### Release point

The release is sensed on `n6`, so we give it in `n6` rather than in `vctat`. A DC sweep of the start-up alone at 125 °C and each corner's supply, with `vctat` at 0.494 V and the pull terminals at 0.8 V, finds where the summed pull falls below 1 nA. The operating `n6` comes from the cold-start bench's operating point at the same condition. Scratch runs of 2026-12-26 on the built netlist, not kept.

| Corner at 125 °C | Pulls below 1 nA from `n6` = | Operating `n6` | Margin |
|---|---|---|---|
| tt, 1.8 V | 0.422 V | 0.483 V | 61 mV |
| ss_cold, 1.4 V | 0.294 V | 0.503 V | 209 mV |
| ff_hot, 1.95 V | 0.443 V | 0.465 V | 22 mV |
| sf_hot, 1.4 V | 0.240 V | 0.457 V | 217 mV |
| fs_cold, 1.4 V | 0.345 V | 0.515 V | 170 mV |
| ss_lowres_cold, 1.4 V | 0.294 V | 0.513 V | 219 mV |
| ff_highres_hot, 1.4 V | 0.292 V | 0.460 V | 168 mV |

The plan asks for 50 mV between the release point and the operating point at 125 °C. At ff_hot and 1.95 V the margin is only 22 mV in `n6`, because the pull-up's current is largest there. The leak row still holds with room there (0.255 nA against 1 nA), but the margin is thin. A longer pull-up would widen it, at the cost of a slower start at 1.4 V and -40 °C.

### Hand calculation

The pulls are copies of md at the same length, so each pull carries its width ratio times md's current: 10 / 0.42 = 23.8 for mx and 5 / 0.42 = 11.9 for mg. A DC run of the built netlist at tt and 27 °C, with `vdd` at 1.8 V, `vctat` and `sense` at 0 V and the pull terminals at 0.9 V and 0.7 V, gave 363 nA in the pull-up, 9.39 µA in mx and 4.66 µA in mg. These are 25.9 and 12.8 times, 9% and 8% above the ratios, which is the pulls' higher drain voltage against md's 0.72 V (scratch run of 2026-12-26). A factor of 2 in a ratio, or a pull mirrored from the wrong device, would show.

## Fault

`tests/faults/startup_disabled.patch` moves the drains of mx, mg and mr onto `vss` in the drawing and the netlist, so the start-up pulls nothing. The `[[fault]]` entry runs row opamp_settling_corner on the patched copy, seven runs at each corner's own supply and temperature, rather than opamp_settling at 63, to keep CI short (see [the benches' page](benches.md)). In the signoff run of 2026-12-26 on commit eba7e9a all seven runs missed the row. Five never entered the band (300 µs), and at ff_hot and tt the tail floor started the block by itself after 185.0 and 197.6 µs. The entry on the reference's row settling comes with the reference.

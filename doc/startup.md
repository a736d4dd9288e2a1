# The start-up circuit

The reference has a state with no current. With the core off there is no ΔVBE, and the op-amp's tail, which is biased from the gate line that the op-amp drives, is off too. During a supply ramp the mirrors' 20 pF of gates carry the gate line up with `vdd`, and Cc carries `x` up with it, so nothing leaves that state by itself. `dt_startup` pulls `x`, the gate line and `d1` down until the op-amp's second stage runs and `vctat` is up, and then lets go. It works together with a small floor on the op-amp's tail, `dt_opamp_floor`, which keeps the tail alive while the loop finds its balance.

## Circuit

| Device | Kind | W / L (µm) | Drain, gate, source | Role |
|---|---|---|---|---|
| mp1 to mp6 | pfet_01v8 | 0.42 / 15 each, in series | `vdd` to `en`, gates on `vctat` | DC pull-up of the control node `en` |
| mk | pfet_01v8, 4 fingers | 16 / 8 | gate `en`, source and drain on `vdd` | capacitor that couples the supply ramp into `en` |
| md | nfet_01v8 | 0.42 / 4 | `en`, `en`, `vss` | diode of the pull mirror |
| mx | nfet_01v8, 4 fingers | 10 / 4 | `pull_x`, `en`, `vss` | pulls `x` down, 23.8 times md |
| mg | nfet_01v8, 2 fingers | 5 / 4 | `pull_gate`, `en`, `vss` | pulls the gate line down, 11.9 times md |
| mr | nfet_01v8, 1 finger | 2.5 / 4 | `pull_d1`, `en`, `vss` | pulls `d1` down, 6 times md |
| ms | nfet_01v8, 1 finger | 5 / 4 | `en`, `sense`, `nv` | release, gated from the op-amp's `n6`, as wide as M6 |
| mv | nfet_01v8, 1 finger | 10 / 1 | `nv`, `vctat`, `vss` | release, in series with ms, gated from `vctat` |

| Port | Net in the block |
|---|---|
| `vdd`, `vss` | supplies (`vdd` is a pin of its own, so a bench can read the start-up's current) |
| `vctat` | Q3's emitter, the gates of the pull-up and of mv |
| `sense` | `n6`, the gate of M6 and M7, and of ms |
| `pull_gate`, `pull_x`, `pull_d1` | the gate line, `x` and `d1` |

`dt_opamp_floor` is six pfet_01v8 devices of W 0.42 µm and L 15 µm in series from `vdd` into `nbias`, the tail's bias diode, with every gate on `vss`. It adds about 0.1 µA to the tail, so the tail no longer collapses when the gate line rises. It is a branch of the op-amp on the op-amp's own supply, not of the start-up (design review T3). Its current follows the supply, 35 to 197 nA from 1.4 to 1.95 V at ff, -40 °C, and through the input difference that it needs it sets the op-amp's line regulation (design review U3). The floors that were tried in its place are in section Study, and none of them held every row.

## How it fires and releases

During the ramp mk couples the supply's rise into `en`, about 1 pF times 0.14 to 0.2 V/µs, and md clamps `en` at one gate-source voltage. The pulls copy md's current, so they sink several µA while the supply still ramps. After the ramp the pull-up keeps feeding md, with its gates on `vctat`, so it is strongest while the core is off. The pulls drag `x` down until M5 conducts, which turns M7 on and pulls the gate line, and they pull the gate line and `d1` directly as well. The pull on `d1` matters in the cold. There `d1` follows the ramp up to the supply, and without it M4 would stay off until M1's small share of the tail discharged the load's 800 µm² of gate.

The pulls let go when `en` is pulled down through ms and mv in series. ms sits on `n6` and copies M5's current, so it conducts once the second stage runs. mv sits on `vctat` and conducts once the core carries current. Either one alone leaves the pull-up's current in md, and the pulls stay on. In the previous circuit ms went straight to `vss`, and `n6` could read as running while the core was off. At ff_highres_hot, -40 °C and 1.95 V the pulls dropped at 10 µs with `vctat` at 0.12 V and fired again at 20 µs, and on a ramp to 1.2 V at ss, -40 °C they let go at 45 µs with `vctat` near 0 V (design review U4).

Waiting for `vctat` makes the release later, and a strong pull-up then drives the core past its operating point before the pulls let go. With a pull-up of two or three devices the slowest cold start grew from 67.5 to about 100 µs (see Study). Six devices in series cut the pull-up's current to about a third and bring it back under 85 µs at 1.4, 1.8 and 1.95 V. They also lower the start-up's own current after the start, and with it the current that ms and mv must take over at the release. Once released, the core can decay until the start-up fires a second time, and between those supplies in the cold that second start fails 100 µs (design review U6).

After the start the pull-up's current flows on through ms and mv. With its gates on `vctat` it falls as the core comes up, and it is largest at 125 °C and 1.95 V, where `vctat` is lowest.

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

### Release on both signals, and floors that do not follow the supply

The second study sized mv and the pull-up for design review U4 and tried floors for U3. It ran on copies of the benches' decks and extracted netlists of project main 4c4b48f, with the start-up and the floor edited in the netlist, through a runner of our own outside the project (scratch runs of 2026-12-26, not kept). mv was sized on the start-up alone (section Release point) before any candidate ran the cold start. Floor F1 feeds the chain into an nfet diode of its own, copies f 1:1 into the tail node and f/2 out of `n6`. Floor F2 adds a second chain of six from `vdd` into the gate line beside the chain into `nbias`. Floor F3 feeds the chain into a diode of its own, whose current a copy of the tail's diode (gate on `nbias`) steals up to k times the tail's share T, and copies n times the rest into the tail, so it acts only while the tail is starved.

| Candidate | Conditions run | Worst settling | Where, or why it failed | Line regulation, phase margin |
|---|---|---|---|---|
| Previous circuit (reference) | 63, line 21 | 67.5 µs | sf_hot, -40 °C, 1.4 V | 1.58 mV/V at ff_highres_hot, -40 °C |
| Previous start-up without any floor (reference) | line 21 | | | 0.82 mV/V at sf_hot, -40 °C, 0.56 mV/V at ff_highres_hot, -40 °C |
| F1, mv W 5 µm, L 4 µm | line 21 | | the pulls stay on at 125 °C (`en` at 0.27 V at ff_hot, 1.95 V) | 0.77 mV/V at 18, 294 mV/V at fs_cold, 125 °C |
| F2, mv as above | line 21 | | the pulls stay on at fs_cold, 125 °C; two runs stop on an ngspice error in gmin stepping | 0.95 mV/V at 20 |
| F1, previous start-up | 21 at -40 °C | 66.4 µs | sf_hot, -40 °C, 1.4 V | |
| F1, mv W 10 µm, L 1 µm, pull-up of three | 63 | 97.1 µs | ff_highres_hot, -40 °C, 1.8 V | |
| F1, mv W 10 µm, L 1 µm, ms W 10 µm | 22 of 63, stopped | 100.2 µs | ff_highres_hot, -40 °C, 1.4 V | |
| Previous floor, mv W 10 µm, L 1 µm, pull-up of three | 3 | 102.7 µs | ff_highres_hot, -40 °C, 1.8 V; `vref` overshoots to 1.1 V after the release and `x` stays at the rail | |
| F1, mv W 10 µm, L 1 µm, pull-up of two | 3 | 99.5 µs | ff_highres_hot, -40 °C, 1.4 V | |
| The same, mv W 20 µm, L 0.5 µm | 3 | 98.6 µs | ff_highres_hot, -40 °C, 1.4 V | |
| F1, mv W 10 µm, L 1 µm, pull-up of four | 3 | 85.2 µs | ff_highres_hot, -40 °C, 1.8 V | |
| The same, ms W 10 µm | 3 | 86.1 µs | ff_highres_hot, -40 °C, 1.8 V | |
| F1, mv W 10 µm, L 1 µm, pull-up of six, drawn (`signoff sim`, 2026-12-26) | 63, card 42, loop 63, line 21 | 81.8 µs, 98.6 µs with the card's TC | ss_cold, -40 °C, 1.8 V; fs_cold, -40 °C, 1.4 V | 0.77 mV/V at sf_hot, -40 °C; phase margin 54.9° at ff_hot, -40 °C, 1.95 V (24 of 63 below 60°), 51.0° with the card's TC |
| The same with a chain of 9 or 12 in F1 | loop 7 at -40 °C, 1.95 V | | | phase margin 58.3° and 59.9° at ss_lowres_cold |
| The same with Rz of 7 or 8 segments | loop 7 at -40 °C, 1.95 V | | | phase margin 50.4° and 44.7° at ff_highres_hot |
| F3, k = 1, n = 1, pull-up of six | 63, loop 7 | 99.0 µs | ff_highres_hot, -40 °C, 1.8 V | phase margin 64.4° at -40 °C, 1.95 V |
| F3, k = 0.5, n = 4 | 3, line 21 | 79.9 µs | ss_cold, -40 °C, 1.8 V | 1.59 mV/V at ff_highres_hot, -40 °C, where f exceeds T/2 at 1.95 V |
| F3, k = 1, n = 4 | 3, line 21 | 90.9 µs | ss_cold, -40 °C, 1.8 V | a false sweep point at ss_cold, -40 °C, 1.55 V (`vref` 0.235 V) |
| F3, k = 0.5, n = 4, and 2(f - kT) out of `n6` | 3, loop 3 | 94.2 µs | ss_cold, -40 °C, 1.8 V | phase margin 13.6° at ff_hot, -40 °C, 1.95 V |
| F3, k = 0.75, n = 8 | 63, card 21 at -40 °C, loop 63, line 21 | 92.7 µs, 109.1 µs with the card's TC | fs_cold, -40 °C, 1.4 V | 0.82 mV/V at sf_hot, -40 °C; phase margin 63.5°; one loop run landed on a false operating point (`vref` 1.43 V) at fs_cold, -40 °C, 1.8 V |
| F3, k = 0.75 and n = 16, or k = 0.6 and n = 8 or 16 | card 3 at -40 °C, 1.4 V | 102.0 to 132.7 µs | ff_highres_hot, fs_cold or sf_hot, -40 °C, 1.4 V | |
| Previous floor, mv W 10 µm, L 1 µm, pull-up of six (chosen) | 21 at -40 °C, card 21 at -40 °C | 84.2 µs, 95.7 µs with the card's TC | ff_highres_hot, -40 °C, 1.8 V | see Results |
| The same with a pull-up of ten | 6 | 118.4 µs | sf_hot, -40 °C, 1.4 V | |
| The same with mg or mx halved | card 3 | 117.9 and 146.9 µs | fs_cold, -40 °C, 1.4 V | |

The later release is what costs time. F1 settles as fast as the previous floor with the previous start-up (row 5). A stronger mv made no difference (rows 9 and 10), because `vctat` jumps from near 0 V to above its operating point within about 0.1 µs once the gate line is low enough, and the gate line is by then far below its operating level. A weaker pull-up lowers that overdrive, and six devices were best.

F1 is the only floor that met the line target with room and settled in time, but it failed the phase margin. At balance it leaves M5 at (T + f)/2 where the previous floor's input difference held it at T/2, so the second stage's gm rises with f, and f is largest at 1.95 V. F3 keeps the margin and the line, because it carries no current at balance, but its threshold follows f, which is about five times smaller at 1.4 V than at 1.95 V, and there it acts too late. We therefore keep the previous floor, and the line regulation stays at its figure of section Results (design review U3 is open).

On the start-up alone at 125 °C and 1.95 V, mv of W 5 µm and L 4 µm left the release point 31 mV above the operating `vctat` at fs_cold, W 5 µm at L 1 µm 1 mV above it, and W 10 µm at L 1 µm 35 mV below it with a pull-up of two. The pull-up of six gives the margins of section Release point. The drawn device sizes (mv at W 10 µm and L 1 µm, ms as one finger of 5 µm) ran at all seven corners without a model or parameter error in the signoff runs of section Results (design review S14).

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

The figures below come from `signoff run signoff/reference.toml -j 8` on commit efc594f (2026-12-26), on the extracted cells, with Rz on the supply's side of Cc and every bench on a plain `op` (see the op-amp's document). Each line gives the worst value over the corner's temperatures and its supplies of 1.4, 1.8 and 1.95 V.

| Corner | Settling (µs) | With the card's TC (µs) | Least phase margin (°) | With the card's TC (°) | Latest fire (µs) | Largest own current (nA) | Largest leak (nA) | Largest op agreement (µV) |
|---|---|---|---|---|---|---|---|---|
| tt | 76.8 | 86.8 | 65.3 | 65.3 | 5.57 | 52.0 | 0.129 | 0.067 |
| ss_cold | 81.0 | 92.0 | 65.8 | 65.7 | 5.69 | 44.2 | 0.103 | 0.148 |
| ff_hot | 73.3 | 82.3 | 64.9 | 65.0 | 5.44 | 60.1 | 0.166 | 0.062 |
| sf_hot | 77.1 | 84.4 | 65.2 | 65.0 | 5.08 | 44.5 | 0.188 | 0.171 |
| fs_cold | 79.3 | 92.7 | 65.7 | 65.7 | 6.08 | 60.3 | 0.095 | 0.102 |
| ss_lowres_cold | 72.5 | 81.7 | 61.9 | 61.2 | 5.69 | 44.3 | 0.102 | 0.094 |
| ff_highres_hot | 84.4 | 96.1 | 67.6 | 68.4 | 5.44 | 60.1 | 0.169 | 0.100 |

| Row | Limit | Worst | Where |
|---|---|---|---|
| opamp_settling | at most 100 µs | 84.4 µs | ff_highres_hot, -40 °C, 1.8 V |
| opamp_settling_corner | at most 100 µs | 72.5 µs | fs_cold |
| opamp_settling_card | at most 100 µs | 96.1 µs | ff_highres_hot, -40 °C, 1.8 V |
| opamp_phase_margin | at least 60° | 61.9° | ss_lowres_cold, 125 °C, 1.95 V |
| opamp_phase_margin_card | at least 60° | 61.2° | ss_lowres_cold, 125 °C, 1.95 V |
| opamp_op_agreement | at most 20 µV | 0.171 µV | sf_hot, -40 °C, 1.4 V |
| opamp_vref_op | 0.55 to 0.63 V | 0.583 to 0.588 V | |
| startup_fire | at most 10 µs | 6.08 µs | fs_cold, -40 °C, 1.4 V |
| startup_idd | at most 200 nA | 60.3 nA | fs_cold, 125 °C, 1.95 V |
| startup_idd_tt | at most 50 nA | 8.3 nA | tt, 27 °C, 1.8 V |
| startup_leak | at most 1 nA | 0.188 nA | sf_hot, 125 °C, 1.95 V |
| startup_crossings_down, startup_crossings_up | exactly 1 | 1 at all 21 conditions | |
| opamp_line_regulation | at most 1 mV/V | 1.58 mV/V, missed at 14 of 21 | ff_highres_hot, -40 °C |

Every row holds but the line regulation. The settling with the card's TC has the least in hand, 3.9 µs, then the phase margin with the card's TC, 1.2°.

In the loop-break sweep both directions cross once, at every corner and at -40, 27 and 125 °C. The picture shows the sweep at sf_hot and -40 °C, where the crossing lies nearest the bottom rail.

![loop-break curves at sf_hot, -40 °C](figures/startup_loop_sf_hot_cold.svg)

The start-up's own current after the start is 8.3 nA at tt, 27 °C and 1.8 V and at most 60.3 nA, a third of the previous 185.4 nA, because the pull-up is three times as long. The fire time is unchanged, since mk fires the start during the ramp.

The line regulation is the previous layout's, because the floor is unchanged. It stays above the target of 1 mV/V at 14 of 21 conditions (design review U3, section Study), so the row stands in the pending list with its best figure.

### Release point

The release point is where the summed pull of the start-up alone falls below 1 nA as `vctat` rises. A DC sweep of `vctat` from 0 to 0.8 V in 1 mV steps runs on the extracted `dt_startup` of the runs above, with `sense` held at the operating `n6`, the pull terminals at 0.8 V and `vdd` at the corner's own supply and at 1.95 V. The operating `n6` and `vctat` come from plain operating points of the line bench's decks at each corner's own supply. These are scratch runs of 2026-12-26, not kept.

| Corner at 125 °C | Operating `vctat` (V) | Operating `n6` (V) | Release at the corner's supply (V) | Margin (mV) | Release at 1.95 V (V) | Margin (mV) |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 0.494 | 0.483 | 0.319 | 175 | 0.339 | 155 |
| ss_cold, 1.4 V | 0.494 | 0.503 | 0.257 | 237 | 0.344 | 150 |
| ff_hot, 1.95 V | 0.494 | 0.465 | 0.336 | 158 | 0.336 | 158 |
| sf_hot, 1.4 V | 0.492 | 0.457 | 0.222 | 270 | 0.312 | 180 |
| fs_cold, 1.4 V | 0.495 | 0.515 | 0.285 | 210 | 0.369 | 126 |
| ss_lowres_cold, 1.4 V | 0.494 | 0.513 | 0.257 | 237 | 0.343 | 151 |
| ff_highres_hot, 1.4 V | 0.494 | 0.460 | 0.249 | 245 | 0.337 | 157 |

The plan asks for 50 mV, and the least margin is 126 mV (fs_cold, 1.95 V). At -40 °C the release lies between 0.35 and 0.53 V against an operating `vctat` of 0.79 V. Below the release point the pulls carry the pull-up's current times 41.7 (section Hand calculation), so they stay on while the core is off, whatever `n6` reads.

### Cold starts at 1.2 V

The stretch row opamp_settling_1v2 runs the cold-start bench on a ramp to 1.2 V at every corner and at -40, 27 and 125 °C. In the signoff run of commit efc594f the start-up fires in time at all 21 conditions (at most 7.08 µs). Fifteen settle within 100 µs, and six take longer: tt, ss_cold, ff_hot, ff_highres_hot and sf_hot at -40 °C (130.3, 106.3, 157.6, 167.6 and 287.3 µs) and sf_hot at 27 °C (132.2 µs). At -40 °C 1.2 V is below the block's headroom. At every corner but fs_cold the loop can't hold its balance there (the input difference is -12.8 to -30.8 mV, so the operating point came from the transient fallback), and the operating `vref` itself is only 0.408 to 0.520 V. The pulls no longer let go with `vctat` near 0 V (design review U4), but the block settles slowly into a point that is not regulated. The previous layout, run on the same decks with the extracted cells of project main 4c4b48f (scratch runs of 2026-12-26), took longer than 100 µs at seven of the 21, between 113.8 µs (sf_hot, 27 °C) and 265.1 µs (sf_hot, -40 °C), and 127.2 µs at ss_cold, -40 °C.

### Hand calculation

While either ms or mv is off, every nA of the pull-up flows into md, and the pulls are copies of md at the same length. Together they carry their width ratio times md's current, (10 + 5 + 2.5) / 0.42 = 41.7. The release case of the start-up alone (`benches/test_startup.py`, built netlist, tt, 27 °C, 1.8 V, `sense` at 0.54 V, `vctat` at 0.1 V, pull terminals at 0.8 V, 2026-12-26) gives 94.3 nA in the pull-up, so we expect 41.7 × 94.3 = 3930 nA, and the run gives 4006 nA in the three pulls together, 1.9% above. With `sense` at 0.1 V and `vctat` at 0.68 V the pull-up carries 8.1 nA, we expect 338 nA, and the run gives 314 nA, 7% below. The difference is the pulls' drain voltage of 0.8 V against md's own gate voltage (0.62 and 0.50 V). With both inputs at their operating levels (0.54 and 0.68 V) `en` falls to 1.2 mV and the pulls carry 3.2 pA. The test fails a ratio outside 0.7 to 1.4, so a factor of 2 in a pull's width, or a pull mirrored from the wrong device, fails it.

## Fault

`tests/faults/startup_disabled.patch` moves the drains of mx, mg and mr onto `vss` in the drawing and the netlist, so the start-up pulls nothing. The `[[fault]]` entry runs row opamp_settling_corner on the patched copy, seven runs at each corner's own supply and temperature, rather than opamp_settling at 63, to keep CI short (see [the benches' page](benches.md)). In the signoff run of commit efc594f (2026-12-26), with the release on both signals, all seven runs missed the row. Five never entered the band (300 µs), and at ff_hot and tt the tail floor started the block by itself after 185.5 and 197.8 µs. The entry on the reference's row settling comes with the reference.

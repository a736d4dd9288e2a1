# The reference block

`dt_reference` is the whole voltage reference as one cell. It places the mirror, the PNP array, Q3, both resistor arrays, the op-amp's cells, the start-up circuit and the compensation capacitor as instances and wires them, in rows that follow the trial floorplan below. The floorplan came first, as outlines of the cells placed in `dipper_tiles::block::reference`, because the area is the hardest budget of the plan. The wired block, its ports and its area are described in the section Wiring.

## Floorplan

![Trial floorplan of dt_reference](figures/dt_reference_floorplan.svg)

The cells stand in four bands, each as wide as the mirror, with a routing channel of 12 µm between two bands, which is what each of `dt_opamp`'s channels needed. From the top down these are:

- the compensation capacitor, drawn as a strip of 13 plates in one row (`dt_mim_strip`),
- the mirror `dt_pmos_mirror`, as it is signed off,
- the op-amp's cells, the start-up circuit, Q3 and the PNP array, with the small cells stacked in pairs,
- `dt_resistor_divider` and `dt_resistor_core` side by side.

A gap of 3 µm separates neighbouring cells in a band and cells stacked in a column, and 7 µm are left right of the widest band for the risers of pins on the cells' right edges (the mirror's five outputs and two more). Every instance is placed upright. The library turns instances only by 180°, and the floorplan doesn't need the turn yet. Nothing lies under the capacitor, as rule capm.10 asks, and no channel runs under it. The unit tests of `block::reference` check that no two outlines overlap or reach into a channel, that nothing lies under the capacitor, and that the total is the one given here.

The outlines are the cells' bounds as drawn today, and `dipper floorplan` prints them with the floorplan (2026-12-26). They agree with the areas of `signoff run signoff/reference.toml --only drc,lvs,pex` of 2026-12-26 for every cell of `[library]`. The strip capacitor first passed DRC, LVS and extraction in a scratch run of `signoff` on 2026-12-26 with 13 plates of 25.18 µm square (16.70 pF at the typical corner) and 741.4 fF of wiring capacitance between its plates, against 741.7 fF of the square `dt_mim_cap`. Its plate of 25.18 µm is a new size of sky130_fd_pr__cap_mim_m3_1, so it was run in ngspice at the seven corners of the locked file, though only after it was drawn (sections tt, ss, ff, sf and fs, and ll and hh for the low and high capacitance corners, at each corner's temperature). Every run ended without an error and gave 1284.7 fF a plate at the five process corners, 1132.2 fF at ss_lowres_cold and 1441.8 fF at ff_highres_hot (2026-12-26, a scratch deck of one AC point at 1 kHz).

| Part | Cells | Plan (µm²) | Floorplan (µm²) |
|---|---|---|---|
| PNP array with its guard ring | `dt_pnp_array` | 1,452 | 1,451.6 |
| Mirror, five cascoded units | `dt_pmos_mirror` | 13,078 | 13,078.1 |
| R2 and R5 | `dt_resistor_core` | 4,664 | 4,663.7 |
| R3 and R4 | `dt_resistor_divider` | 6,495 | 6,494.8 |
| Compensation capacitor | `dt_mim_strip` (square `dt_mim_cap` 11,208.1) | 11,208 | 9,947.4 |
| Op-amp devices and Rz | `dt_opamp_tail`, `dt_nmos_pair`, `dt_opamp_load`, `dt_opamp_sink`, `dt_opamp_bias`, `dt_opamp_zero` | 5,636 | 5,667.8 |
| Tail floor | `dt_opamp_floor` | | 236.5 |
| Q3 and the start-up | `dt_pnp_unit`, `dt_startup` | 500 (estimate) | 1,600.8 |
| Sum of the cells | | about 43,000 | 43,140.7 |
| Channels | three of 358.27 x 12 µm | | 12,897.7 |
| Gaps, risers and empty room in the bands | | | 7,033.2 |
| Block | 358.27 x 176.04 µm | at most 50,000 (stretch) | 63,071.6 |

The strip's `top` tab sits above the middle of the strip, at the block's upper edge, and no channel is counted for its route down to Rz. Moving both of the strip's tabs to its right end, where the risers run, would keep it that way.

The floorplan misses the stretch row by 13,072 µm² (26%). The channels alone are 12,898 µm². The device band is the emptiest part: the start-up stacked on the tail floor sets its height to 41.82 µm, and its cells cover 8,957 of its 14,983 µm².

The start-up grew when its release came to need `vctat` as well as `n6` (1,488.1 µm², 27.16 µm tall, against 914.6 µm² before), and its column now stands 2.3 µm above the PNP array, which set the device band's height before.

### The two ways to place the mirror and the capacitor

The design review (T5) found that the mirror as drawn (348.75 by 37.50 µm) and the square capacitor (120.92 by 92.69 µm) can't fit 50,000 µm² in any arrangement of 180° turns. Two redraws were proposed, and both were laid out with the same channels, gaps and risers.

| Floorplan | Bands | Block (µm) | Area with 12 µm channels (µm²) | Area with 3 µm between bands (µm²) |
|---|---|---|---|---|
| Capacitor as a strip of the mirror's width (chosen) | 4 | 358.27 x 176.04 | 63,072 | 53,398 |
| Mirror in two rows of 175 x 75 µm beside the square capacitor | 3 | 346.35 x 190.56 | 65,999 | 59,766 |

The two-row mirror's outline is an estimate, because that mirror isn't drawn. Its floorplan (`two_row_mirror_floorplan`) puts the square capacitor, the two-row mirror with a 12 µm channel under it and a column of the PNP array, Q3 and Rz in the top band, which is 92.69 µm tall. The other cells need two more bands below it, since the capacitor's band is too tall for its width to be used twice. The last column gives each floorplan with only 3 µm between bands, which would hold if every route ran over the cells on met3 and met4.

Neither fits 50,000 µm² with channels of 12 µm. With the mirror's width and 43,141 µm² of cells, a floorplan has 19.1 µm of height for all its channels together even if the bands were packed without a gap, so two channels of 12 µm already miss. The two-row form with its estimated outline is no better off: at its narrowest (the capacitor and the mirror side by side, 298.9 µm) it has 18.6 µm.

We chose the strip. It is 2,927 µm² smaller with channels and 6,368 µm² smaller without, and it is simpler to wire. Each band is a row of cells, or of small cells stacked in pairs, between two channels, much as the row router of `dt_opamp` wires its row. The mirror stays as signed off, so its gate line, whose capacitance feeds the op-amp's phase margin with about 1° in hand, doesn't change, and the centroid check needs no two-row form. Only the capacitor is redrawn, by the same primitive with its plates in one row.

The next places to look, in order of their share of the miss, are these:

- Channels. Routes over the cells on met3 and met4 (every cell but the capacitor stops at met2) would leave only the spacing between bands, and the block would come to 53,398 µm².
- The device band. It is 41.82 µm tall for the start-up and the floor stacked, and 40% of it is empty.
- The mirror's density. It covers 2.9 times its gate area, and a mirror band 9.5 µm lower would take the last 3,398 µm² off the block without channels.

## Wiring

The block is wired by `route::place_rows`, which stacks rows of cells from the bottom up. Each row is placed and wired as `dt_opamp`'s row is: every pin leaves its cell on met2 and runs to a met3 track in a channel above or below the row, and pins on a side edge run out into the gap beside the cell and up. Each row keeps both of its channels to itself, and a channel holds only the nets that reach it. Every net with more than one track joins them with a met4 column right of the rows, one column a net. met4 crosses the met3 tracks of other nets without touching them, so the columns need no order, and they stand 10 µm right of the capacitor strip, clear of its met4 and capm.

The rows follow the floorplan's bands, except that the device band becomes two rows. A cell stacked on another in a column would leave the lower cell's top pins no way up to a channel, so the stacked pairs are split:

| Row, from the bottom | Cells, from the left |
|---|---|
| 1 | `dt_resistor_divider`, `dt_resistor_core` |
| 2 | `dt_opamp_floor`, `dt_startup`, `dt_opamp_zero`, `dt_pnp_unit` (Q3), `dt_pnp_array` |
| 3 | `dt_opamp_tail`, `dt_nmos_pair`, `dt_opamp_load`, `dt_opamp_sink`, `dt_opamp_bias` |
| 4 | `dt_pmos_mirror` |
| 5 | `dt_mim_strip` |

A channel's first track lies 1.5 µm from its row, or 4 µm where the row has a met4 pin (the strip's `top` tab), which steps 2.5 µm out on met4 before it drops to met3 (rule capm.11). The netlist is the one that the op-amp's benches build around `dt_opamp`, with the op-amp's cells placed directly. Its `inp` is `vb` and its `inn` is `va`, the start-up senses `n6` and pulls `gl`, `x` and `d1`, the mirror's cascode gates are on `vss`, and its outputs `out_a` to `out_e` are `va`, `vb`, `vptat`, `vctat` and `ibias`.

| Port | Layer | Net |
|---|---|---|
| `vdd`, `vss` | met3, highest track of the net | supplies |
| `vref` | met3, track above the resistor row | the divider's tap between R3 and R4 |
| `ibias` | met3, a 0.9 µm track above the mirror, near its right edge | the mirror's fifth output, `out_e` |

`va`, `vb`, `gl`, `x`, `d1`, `n6`, `vctat`, `vptat` and `tail` are labelled on their highest met3 track in the top cell, so the benches can probe them.

The unit tests of `block::reference` compare every instance's nets with the benches' netlist, check the pins and labels, and group the pins that the router takes by the top cell's metal and vias, which must give one group a net and one net a group. A test removes a met4 column and another bridges the tracks of `va` and `vb`, and the grouping must report the open and the short. It sees only the top cell's shapes and the first pin of each port, so a route over another net's metal inside a cell is left to LVS.

| Figure | Value | Run |
|---|---|---|
| Outline | 372.25 x 224.32 µm | `signoff run signoff/reference.toml --only drc,lvs,pex -j 3` on commit a33d99d, 2026-12-26 |
| Area | 83,503 µm² | the same run |
| Wiring capacitance | 5084.3 fF | the same run |
| DRC, LVS, extraction | pass | the same run |

The block misses the stretch row `area` (at most 50,000 µm²) by 33,503 µm² (67%), and the trial floorplan by 20,431 µm². Of the 83,503 µm², the cells take 43,141. The five rows are 161.22 µm tall together, so channels and the spacing between them take 63.10 µm of the height, 23,489 µm². The remaining 16,873 µm² are gaps, risers, the 14 met4 columns and empty room in the rows. The second row is the emptiest: it is 39.50 µm tall for the PNP array, and its cells cover 3,799 of its 14,704 µm².

The next places to look, in order of their share, are these:

- Row 2. Its cells, 160 µm wide with their gaps, leave 212 µm of the row empty. A turned or reshaped PNP array beside row 3's cells, or the start-up and Rz beside the mirror in a narrower mirror row, would remove most of it.
- Channels. The channel above one row and the one below the next are kept apart, so a net between two rows takes two tracks and two gaps. A shared channel needs risers from above and below kept apart in x.
- The floorplan's own list, above: the mirror's density and routes over the cells on met3 and met4.

![dt_reference as built](figures/dt_reference.png)

## Benches

Two benches run on the extracted block, fed from `{vdd}` with `ibias` held at 0.6 V and 1 pF on `vref`. Both take the op-amp benches' operating point, a plain `op` with the 300 µs transient from zero as its fallback, and print `vref_op`, `balance_mv` (v(`vb`) - v(`va`) on the labelled inner nets) and `op_fallback`.

| Bench | Runs | Prints | Rows |
|---|---|---|---|
| `benches/startup.sp` | operating point, then the cold start on a 10 µs ramp, 300 µs long, as in the op-amp's cold-start bench | `settle_us` | settling (locked, each corner's own supply and temperature), settling_supplies (every corner at -40, 27 and 125 °C and 1.4, 1.8 and 1.95 V), vref_op (0.55 to 0.63 V) and startup_balance (within ±5 mV) at the same 63 conditions |
| `benches/current.sp` | operating point, and a second one by gmin stepping where the first came from the transient (design review S10) | `idd_ua`, `vref_moved_uv` | supply_current (locked, 1.8 V and 27 °C), supply_current_corners (every corner's own supply at -40, 27 and 125 °C) |

The start-up's fire time, own current and leak have no port in the block, so they stay rows of the op-amp's cold-start bench around the cells (design review T4).

### Results

The figures come from `signoff run signoff/reference.toml -j 8` on the tree of commit 341d8d6 (2026-12-26), copied from the logs of its bench folders. Every operating point was the plain `op`, with no fallback.

| Corner | Settling at its own supply and temperature (µs) | Settling at -40 °C, 1.4/1.8/1.95 V | at 27 °C | at 125 °C | Current at 1.8 V, 27 °C (µA) | Current at its own supply, -40/27/125 °C (µA) |
|---|---|---|---|---|---|---|
| tt | 62.3 | 66.3/78.3/57.9 | 50.9/62.3/64.6 | 37.5/53.4/45.3 | 6.66 | 5.25/6.66/8.74 |
| ss_cold | 68.1 | 68.1/82.3/69.5 | 51.5/63.6/67.5 | 38.1/57.4/47.1 | 6.63 | 5.07/6.49/8.57 |
| ff_hot | 43.4 | 66.6/75.0/66.9 | 50.6/65.0/61.6 | 37.0/49.4/43.4 | 6.69 | 5.40/6.80/8.88 |
| sf_hot | 34.8 | 80.2/78.6/72.8 | 56.8/75.3/62.5 | 34.8/30.6/48.3 | 6.63 | 5.07/6.49/8.58 |
| fs_cold | 86.3 | 86.3/80.9/69.8 | 56.9/71.0/60.3 | 38.3/47.5/40.9 | 6.68 | 5.09/6.51/8.58 |
| ss_lowres_cold | 65.4 | 65.4/73.6/63.4 | 45.6/61.5/63.1 | 33.2/54.6/43.7 | 7.76 | 5.95/7.62/10.05 |
| ff_highres_hot | 44.2 | 72.9/86.3/73.5 | 57.5/70.8/70.6 | 44.2/58.0/52.0 | 5.86 | 4.43/5.67/7.50 |

| Row | Limit | Worst | Where |
|---|---|---|---|
| settling | at most 100 µs | 86.3 µs | fs_cold |
| settling_supplies | at most 100 µs | 86.3 µs | fs_cold, -40 °C, 1.4 V, and ff_highres_hot, -40 °C, 1.8 V |
| vref_op | 0.55 to 0.63 V | 0.5832 to 0.5884 V | |
| startup_balance | within ±5 mV | -0.043 to +0.166 mV | |
| supply_current | at most 10 µA | 7.76 µA | ss_lowres_cold |
| supply_current_corners | at most 10 µA | 10.05 µA, missed | ss_lowres_cold, 125 °C, 1.4 V |

The block meets its locked rows settling and supply_current at every corner. The current at every corner's own supply misses its project row once, at ss_lowres_cold and 125 °C, by 0.5%. The unit current is PTAT and grows with 1/R2, so the low sheet resistance and the hot end add up there, and the plan's supply budget counts 27 °C only. The row stands in the pending list. These are the grid's 63 points. Between its supplies, in the cold, the start-up can fire a second time, and the cold start then fails the 100 µs limit, for example at ss, 1.55 V and -30 °C (design review U6).

### Supply current

The design point's unit current at 27 °C is 0.948 µA (`build/sizing/design_point.toml`). The plan's budget counts 6.75 units: branches A to D, branch E into `ibias`, the half-unit copy that biases the tail, the tail, M5 at a quarter and M7 with M8 at a half. That is 6.40 µA. The tail floor adds its own 0.12 µA (119.6 nA at tt, 27 °C and 1.8 V in the start-up's study), and the tail, which copies its diode, draws it a second time from the first stage's load. The start-up adds 8.3 nA (row startup_idd_tt). So we expect

    6.75 x 0.948 + 2 x 0.120 + 0.008 = 6.64 µA

and the block draws 6.66 µA at tt, 27 °C and 1.8 V, 0.2% more. A branch at twice its share, or the floor counted once, would show. The branch currents were not measured one by one inside the block, whose branches have no sources of their own.

| Consumer | Units | Budget, tt (µA) |
|---|---|---|
| Branches A to D | 4 | 3.79 |
| Branch E, `ibias` at 0.6 V | 1 | 0.95 |
| Half-unit copy into the tail's bias diode | 0.5 | 0.47 |
| Op-amp tail | 0.5 | 0.47 |
| M5 into M6 | 0.25 | 0.24 |
| M7, fed by M8 | 0.5 | 0.47 |
| Tail floor, in its chain and again in the tail | | 0.24 |
| Start-up after the start | | 0.01 |
| Total | 6.75 | 6.64 (6.66 measured) |

### Fault

The fault `startup_disabled` has a second entry on the block's row settling (`startup_disabled_block`). In the same signoff run all seven runs missed the row: five never entered the band (300 µs), and ff_hot and tt settled only after 183.8 and 240.8 µs. Its entry on the cells' row opamp_settling_corner was caught as well.


### Temperature and supply

Two more benches run on the extracted block with the same supply, `ibias` and load. Each takes one operating point a point, a plain `op` with the transient fallback above, and collects `vref` and v(`vb`) - v(`va`) of every point into vectors. The log holds a table of the points, with the fallback of each, ahead of the figures.

| Bench | Points | Prints | Rows |
|---|---|---|---|
| `benches/temp.sp` | -40 to 125 °C in steps of 15 °C (12 points), at each corner's own supply | `tc_ppm`, `vref_min`, `vref_max`, `balance_mv` | tc (locked, at most 60 ppm/°C) and temp_balance (at most 5 mV), each corner at its own supply |
| `benches/supply.sp` | 1.4 to 1.95 V in steps of 50 mV (12 points), then 1.2 V, at the run's temperature | `vref_shift_pct`, `line_reg_mv_per_v`, `vref_shift_1v2_pct`, `balance_mv`, `balance_1v2_mv` | vref_supply (locked, at most 1%), line_regulation (locked, at most 5 mV/V), supply_balance (at most 5 mV) and the stretch row vref_1v2 (at most 1%), every corner at -40, 27 and 125 °C |

`tc_ppm` is the box-method TC, (max - min) / (mean x 165 °C) over the 12 points. `vref_shift_pct` compares `vref` at 1.4 V with `vref` at 1.8 V, and `vref_shift_1v2_pct` the same at 1.2 V, both as a percentage of `vref` at 1.8 V. `line_reg_mv_per_v` is the peak-to-peak of `vref` over the 12 points from 1.4 V up, divided by 0.55 V. `balance_mv` is the largest \|v(`vb`) - v(`va`)\| over the points from -40 to 125 °C or from 1.4 V up. `balance_1v2_mv` is the signed difference at 1.2 V and has no row, because the loop can't hold its balance there at -40 °C (design review T2).

The temperature bench sets each point with `option temp`, which overrides the `.temp` of the run's header, and never calls `reset` inside its loop, because `reset` returns the circuit to 27 °C. ngspice logs each point's temperature ("Doing analysis at TEMP = ..."). Neither bench sweeps. A DC sweep of the temperature gave `vref` 0.6 mV low at 125 °C, and a DC sweep of the supply landed on a false point in the op-amp's line bench.

The supply bench takes 1.2 V last. At -40 °C its balance is far outside 5 mV, so its point always falls back to the transient, and the transient stays set for every later `op` of the run. The points at 1.2, 1.4 and 1.8 V are found by their supply, and a figure whose point is missing is printed as 1000, which fails its row. The temperature bench prints a TC of 1000 in the same way if its points don't run from -40 to 125 °C.

The supply bench sets `gminfactor=5`. With ngspice's default factor of 10, the dynamic gmin stepping at ss, -40 °C and 1.8 V overflowed the body model of res_xhigh_po (`out of range for ^`), which voids the run, and the smaller factor reaches the same point (`vref` within 0.5 nV) without the error.

A peak of `vref` between two points, 15 °C or 50 mV apart, is not seen by either bench. The cases of both benches lie in `tests/cases/benches/temp/` and `tests/cases/benches/supply/`.

#### Results

The figures come from `signoff run signoff/reference.toml -j 8` on commit f0f4283 (2026-12-26). Every point of both benches was a plain `op`, except the point at 1.2 V of six runs at -40 °C, which fell back to the transient.

![vref against temperature at every corner](figures/vref_temperature.svg)

![vref against supply at -40, 27 and 125 °C](figures/vref_supply.svg)

`benches/vref_curves.py` draws both pictures from the run's folder (`python3 benches/vref_curves.py build/signoff/reference doc/figures`), and the supply curves from 1.4 V up.

| Corner | TC (ppm/°C) | vref over temperature (mV) | Shift 1.4 against 1.8 V (%), -40/27/125 °C | Line regulation (mV/V), -40/27/125 °C | Shift 1.2 against 1.8 V (%), -40/27/125 °C | Largest input difference (mV) |
|---|---|---|---|---|---|---|
| tt | 33.6 | 584.52 to 587.77 | 0.098 / 0.074 / 0.062 | 1.42 / 1.10 / 0.91 | 14.52 / 0.14 / 0.09 | 0.134 |
| ss_cold | 33.5 | 584.26 to 587.49 | 0.094 / 0.070 / 0.057 | 1.37 / 1.04 / 0.85 | 16.34 / 0.14 / 0.09 | 0.120 |
| ff_hot | 33.2 | 584.59 to 587.80 | 0.102 / 0.078 / 0.066 | 1.48 / 1.16 / 0.98 | 12.98 / 0.14 / 0.10 | 0.149 |
| sf_hot | 30.3 | 583.24 to 586.17 | 0.108 / 0.073 / 0.060 | 1.53 / 1.08 / 0.89 | 30.20 / 0.27 / 0.09 | 0.125 |
| fs_cold | 34.3 | 584.46 to 587.78 | 0.096 / 0.076 / 0.065 | 1.41 / 1.12 / 0.95 | 1.44 / 0.12 / 0.10 | 0.143 |
| ss_lowres_cold | 32.8 | 584.11 to 587.28 | 0.088 / 0.065 / 0.053 | 1.28 / 0.96 / 0.78 | 18.60 / 0.14 / 0.08 | 0.104 |
| ff_highres_hot | 32.7 | 584.18 to 587.34 | 0.108 / 0.084 / 0.072 | 1.58 / 1.24 / 1.07 | 11.36 / 0.14 / 0.11 | 0.166 |

The rows tc (at most 60 ppm/°C), vref_supply (at most 1%), line_regulation (at most 5 mV/V), temp_balance and supply_balance (at most 5 mV) hold at every corner, with 26 ppm/°C, 0.89%, 3.4 mV/V and 4.8 mV in hand. The stretch row vref_1v2 misses at every corner at -40 °C. There 1.2 V is below the block's headroom, the loop can't hold its balance (-12.8 to -30.8 mV at all corners but fs_cold, design review T2) and `vref` falls to 0.41 to 0.52 V.

The line regulation is the op-amp's. The tail floor's current follows the supply, and the loop needs an input difference that moves with it (design review U3, and the op-amp's own row opamp_line_regulation, which misses its 1 mV/V).

#### Against the sizing

The sizing code predicts `vref(T)` of the design point from the fitted VBE(T) and the ngspice model of res_xhigh_po, with an ideal op-amp and ideal mirrors (`dipper size`, `build/sizing/report.txt`). It gives 36.42 ppm/°C, with its highest `vref`, 0.58740 V, at 20 °C, and 0.58621 V at -40 °C and 0.58388 V at 125 °C. The block at tt and 1.8 V gives 33.60 ppm/°C, with its highest `vref`, 0.58777 V, also at 20 °C, and 0.58666 and 0.58452 V at the ends. The block lies 0.37 to 0.64 mV above the prediction, more so at the hot end, and the curve is the same shape with its top at the same temperature. Most of the offset is the op-amp's input difference, about 0.09 mV at tt, times the gain of 4.9 from its input to `vref`, 0.44 mV. The block's TC is 8% below the prediction. A factor of 2 in the curvature, or a curve bent the other way, would show at once.

A second simulation of the same figure took twelve separate runs at tt and 1.8 V, each with the temperature in the header's `.temp` rather than the bench's `option temp` (scratch runs of 2026-12-26 on the extracted netlists of commit 341d8d6). It gave the bench's `vref` at every temperature to 11 digits, and 33.60 ppm/°C.

#### With the model card's resistor TC

ngspice does not apply the model card's TC of res_xhigh_po (design review R3), so no row sees it. The same twelve scratch runs were repeated with the kit's sheet resistance scaled by the card's factor at each temperature, 1 + tc1 (T - 25) + tc2 (T - 25)² with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, as `benches/card_tc.py` scales it. At tt and 1.8 V the TC goes from 33.60 to 36.56 ppm/°C, and `vref` runs from 0.58524 V at -40 °C to 0.58879 V at 110 °C, its highest point moving from 20 °C to 110 °C. The sizing code gives 36.23 ppm/°C with the card's TC. The datasheet will give both figures. No row judges this one.

#### Fault pnp_ratio_one

`tests/faults/pnp_ratio_one.patch` keeps one Q8 unit and turns the other seven into dummies, in the drawing and the netlist, with R2 to R5 left at their n = 8 sizes. With a ratio of 1 the two PNPs have the same VBE at the same current, the core has no ΔVBE to balance against, and `vref` jumps between points of no defined state. In a scratch sweep of the patched copy at all seven corners (2026-12-26) the TC came to 1,532 to 6,123 ppm/°C and `vref` to 0.13 to 0.44 V, and in the signoff run above the fault failed row tc. The patched copy also fails the geometry check, because one unit can't sit at the array's centre, but the fault is judged on row tc alone.


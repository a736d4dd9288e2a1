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


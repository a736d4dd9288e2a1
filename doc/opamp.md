# The op-amp

The op-amp holds the core in balance. Its inputs sit on the two PNP branches, and its output is the gate line that feeds every PMOS mirror unit of the reference. It has two stages, and the second works in current mode, so its offset is set by device ratios and not by its gain.

![dt_opamp](figures/dt_opamp.png)

## How it works

The first stage is the NMOS input pair M1 and M2 (`dt_nmos_pair`) on a tail source, with the PMOS load M3 and M4 (`dt_opamp_load`). M3 is diode-connected on `d1`, and M4 gives the stage's output `x`. M1 sits on the diode side and takes `inp`. M2 sits on the output side and takes `inn`, so a rise of `inp` pulls `d1` down, and M4 then pulls `x` up.

The second stage copies the first stage's load current. M5 has the load's size and its gate on `x`, which sits near `d1` at balance, so M5 carries about the load's current. It feeds M6, the diode of a 1:2 NMOS mirror (`dt_opamp_sink`), on the node `n6`, and M7 pulls twice that current out of the gate line `out`. M8 is a diode-connected half unit on the gate line (in `dt_opamp_bias`), which carries that current and sets the line's level. Every node of this path is referenced to `vdd` or `vss` the same way at any supply, so `x` does not have to move with `vdd` and the input needs no offset to follow it.

The tail is biased from the gate line itself. A half-unit copy beside M8 drives the NMOS diode of `dt_opamp_tail` on the node `nbias`, and the tail source mirrors it 1:1. M7 and M8 carry half a unit current, so M8 runs at the mirror unit's current density, and M5 carries a quarter. The tail carries half a unit as well, plus the floor described next.

A tail biased this way has a weakness during start-up. When the gate line rises, the half-unit copy turns off and the tail starves, so `x` comes back only slowly. `dt_opamp_floor`, six long pfets in series from `vdd` into `nbias` with their gates on `vss`, adds about 0.1 µA to the tail diode, so the tail always keeps some current. The start-up circuit `dt_startup` pulls the gate line, `x` and `d1` down after power-up and lets go once the second stage runs and `vctat` is up, sensed on `n6` and `vctat` together. It is described in [the start-up's document](startup.md).

Cc, 16.7 pF of MIM capacitor (`dt_mim_cap`), runs from `x` to `xz`, and Rz, 178 kΩ of res_xhigh_po (`dt_opamp_zero`), from `xz` to `vdd`. Cc makes `x` the loop's dominant pole, and Rz puts a zero near the gate line's own pole, which the mirror units' 20 pF of gates bring down to about 50 kHz. A capacitor from `x` to `vss` would cost about 40 dB of PSRR at 1 kHz (design review S5). The loop bench sets both sizes (section Compensation).

## Devices

| Device | Role | Size | Cell |
|---|---|---|---|
| M1, M2 | input pair, M1 on `inp`, M2 on `inn` | nfet, 4 fingers of W 15 µm, L 2 µm | `dt_nmos_pair` |
| M3, M4, M5 | first-stage load (M3 the diode, M4 on `x`) and its copy M5 | pfet, W 200 µm, L 2 µm each, 10 fingers of 20 µm | `dt_opamp_load` |
| M6, M7 | NMOS mirror 1:2, M7 pulls the gate line down | nfet, W 5 µm and 10 µm, L 4 µm, fingers of 2.5 µm | `dt_opamp_sink` |
| M8 | half-size mirror unit, diode-connected on the gate line | pfet, W 30 µm, L 15 µm, 2 fingers | `dt_opamp_bias` |
| bias | half-unit copy from the gate line, and the NMOS diode it feeds | pfet W 30 µm, L 15 µm; nfet W 5 µm, L 4 µm | `dt_opamp_bias`, `dt_opamp_tail` |
| tail | NMOS tail source | nfet, W 5 µm, L 4 µm | `dt_opamp_tail` |
| floor | about 0.1 µA from `vdd` into the tail's diode, gates on `vss` | pfet, 6 in series, W 0.42 µm, L 15 µm each | `dt_opamp_floor` |
| Cc | compensation from `x` (bottom plate) to `xz` (top plate) | cap_mim_m3_1, 16.7 pF in 10 plates | `dt_mim_cap` |
| Rz | zero of the compensation, from Cc's `xz` to `vdd` | res_xhigh_po, 6 segments of 1.41 µm by 20 µm, 178 kΩ | `dt_opamp_zero` |

M8 and the bias copy are half of the mirror unit that `dt_pmos_mirror` uses (W 60 µm, L 15 µm), drawn from the same 15 µm by 15 µm finger. The study deck of the plan uses W 15 µm and L 10 µm, half of its W 30 µm by L 10 µm unit. The unit grew for mismatch (see the mirror's document), and a half unit must keep the unit's length and current density, or the gate line would sit away from where the mirror units need it. The floor's pfets are 15 µm long, because at L 20 µm such narrow devices stop ngspice at ss (design review S14).

Ratioed devices are drawn from equal unit fingers in common centroid, because their ratio errors add to the input offset. M3, M4 and M5 run m3 m4 m5 five times and then backwards, M6 and M7 run o o g g o o, and the tail and its diode t g g t. `make check-centroid` measures every device of these groups in the built GDS and finds each centroid 0.000 nm from its row's centre.

| Port | Net |
|---|---|
| `vdd`, `vss` | supplies, on met3 tracks above the row |
| `inp`, `inn` | inputs, on met3 at the left edge, `inp` above the row and `inn` below it |
| `out` | the gate line, on a met3 track above the row |

The inner nets `x`, `tail`, `n6` and `d1` are labelled on their met3 tracks in the top cell, so the benches can probe them and the start-up connects to them.

## Layout

`dt_opamp` is the first block of the library. It places the signed-off cells as instances (README, section Hierarchy) in one row, tail, pair, load, sink, bias, floor, Rz and capacitor from left to right, each in its own guard ring. The floor stands next to the bias cell, whose diode `nbias` it feeds. The row router of `route.rs` wires them. Every pin leaves its cell on met2, a pin on a cell's top or bottom edge straight to a met3 channel on that side, and a pin on a side edge out into the gap beside the cell and up to the channel above. Each net has one met3 track in each channel that it reaches, and a net in both channels joins its two tracks with a met3 column right of the row. The tracks of those nets lie nearest the row, in the order of their columns, so no track crosses another net's column.

The capacitor stands at the end of the row rather than over the devices. The kit's rule capm.10 forbids capm across the edges of wells, diffusion, poly, li1 or met1, and over the op-amp's devices it would cross many. The deck that signoff runs does not hold capm.10, so no check would have caught it. The capacitor is the tallest cell, and the channel above the row lies above it, so most of the block's area is empty. A floorplan that folds the row around the capacitor would save much of it.

## The loop around the core

The op-amp's figures only mean something with the core around it, because the gate line's load sets the second pole and the PNPs set the input common mode. Every bench of the op-amp closes `dt_opamp` around the library's own cells: `dt_pmos_mirror` with its cascode gates on `vss`, `dt_pnp_array` for Q1 and Q8, `dt_resistor_core` for R2 and R5, and `dt_resistor_divider` for R3 and R4. Q3 is one kit PNP in the deck, `ibias` is held at 0.6 V and `vref` carries 1 pF. `dt_startup` is in place in each of them, on a supply pin of its own, sensing `n6` and pulling the gate line, `x` and `d1`. No bench holds a behavioural source. signoff runs the benches on the extracted netlists.

| Bench | What it runs | Rows |
|---|---|---|
| `benches/opamp_loop.sp` | operating point, loop gain by Middlebrook's method | opamp_gate, opamp_tail, opamp_pair, opamp_offset, opamp_vref_op_loop, opamp_loop_gain, opamp_phase_margin |
| `benches/opamp_mismatch.sp` | operating point alone, for the mismatch samples | opamp_offset_sigma, opamp_vref_op_mismatch |
| `benches/opamp_line.sp` | operating point, then a DC sweep of the supply | opamp_line_regulation, opamp_line_balance, opamp_vref_op_line |
| `benches/opamp_start.sp` | operating point, cold start, the operating point against the cold start's end, the start-up's own figures | opamp_settling, opamp_settling_corner, opamp_op_agreement, opamp_vref_op and the start-up's rows |
| `benches/opamp_card.sp` with `benches/card_tc.py` | loop gain and cold start with the card's TC of res_xhigh_po | opamp_phase_margin_card, opamp_settling_card, opamp_vref_op_card |
| `benches/startup_loop.sp` | the gate line opened and swept, for the start-up | startup_crossings_down, startup_crossings_up |

The start-up's rows, the card bench and the loop-break bench are explained in [the start-up's document](startup.md). This document covers the op-amp's own figures.

Every bench takes a plain `op`, and sets no `.nodeset` or `.ic`. Until the start-up was drawn, the block had a state without current, and a plain `op` could land on it or on a false point (design review S6 and S7), so every operating point came from a 300 µs transient from zero (`optran 0 0 0 2u 300u 0`). That cost 15 to 20 s of CPU each and most of the CI time (design review U1). With `dt_startup` in place no such state is left, and the cold-start bench holds the two against each other: the plain `op`'s `vref` must lie within 20 µV of the mean `vref` over the last 20 µs of the 300 µs cold start, and between 0.55 and 0.63 V (rows opamp_op_agreement and opamp_vref_op, at 63 conditions). Every other bench holds its own operating point's `vref` in the same band, so a dead or false point fails as itself there too.

A plain `op` first voided three runs of our signoff runs of 2026-12-26 with an ngspice error, `out of range for ^` in the body model of res_xhigh_po. Direct iteration fails on this block at every operating point and sweep point, and its Newton steps, or those of the gmin stepping after it, drove a resistor's terminals far enough apart to overflow the model's voltage coefficient. Twice it was a segment of Rz, whose inner nodes then hung from `x`, a node of high impedance. We moved Rz to the supply's side of Cc, so its segments are held to `vdd` at DC. The loop keeps the same series RC from `x` to `vdd`, and Cc's bottom plate, with its larger capacitance to the substrate, now sits on `x`. The third was a segment of R5 at one point of the line bench's sweep, in the direct iteration. Every bench therefore sets `noopiter` and goes to gmin stepping at once.

In the cold-start bench the supply is split into `vsupply`, which sets the DC level, and `vramp`, which adds the ramp. The bench sets the ramp with `alter` just before its transient, so the plain `op` sees the DC level alone. The operating point's `vref` is read from the `op`'s own plot, because ngspice's string form of a vector (`$&vref_dc`) holds six digits only, which rounds by up to 5 µV.

| Figure | Bench | How it is taken | Row |
|---|---|---|---|
| `gate_v` | loop | gate line at the operating point | `opamp_gate`, at least 0.1 V |
| `vref` | every bench with an operating point | `vref` at the plain `op` | `opamp_vref_op` and one row a bench, between 0.55 and 0.63 V |
| `tail_v` | loop | tail node | `opamp_tail`, at least 0.1 V |
| `pair_v` | loop | `x` less the tail node | `opamp_pair`, at least 0.1 V |
| `offset_mv` | loop, mismatch | v(`vb`) - v(`va`), signed | `opamp_offset`, within ±0.3 mV; `opamp_offset_sigma`, 40 samples at tt, σ at most 0.7 mV |
| `loop_gain_db` | loop | loop gain at 10 Hz, opened between the op-amp's output and the mirrors' gate bus (see below) | `opamp_loop_gain`, at least 30 dB |
| `unity_hz`, `phase_margin_deg` | loop | where the loop gain crosses 0 dB, and 180° plus its phase there. A loop that is positive at 10 Hz is moved down a turn, so its margin comes out negative | `opamp_phase_margin`, at least 60° |
| `gate_bus_pf` | loop | capacitance of the mirrors' gate bus, from the injection current at 1 kHz | none |
| `line_reg_mv_per_v` | line | peak-to-peak of `vref` over the sweep from 1.4 to 1.95 V, over 0.55 V | `opamp_line_regulation`, at most 1 mV/V |
| `line_offset_mv` | line | largest input difference over the sweep | `opamp_line_balance`, at most 5 mV |
| `settle_us` | start | time after a cold start on a 10 µs ramp at which `vref` last enters the band of 1% around the operating point, interpolated between samples. 300 if it is still outside at 300 µs | `opamp_settling` at 63 conditions and `opamp_settling_corner` at each corner's own supply and temperature, at most 100 µs |
| `op_agreement_uv` | start | \|`vref` at the `op` less its mean over the last 20 µs of the cold start\| | `opamp_op_agreement`, at most 20 µV |

The loop is opened at the gate line by two AC runs, as Middlebrook's method asks. The first drives a series source `vinj` between the op-amp's output `gl` and the gate bus `gbus`, and the second a current `iinj` into `gl`. The voltage ratio Tv and the current ratio Ti combine into the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2). A voltage injection alone is exact only where the driving side is stiff against the load. Here the load is about 20 pF of gates and the driving side is M8's diode, about 135 kΩ (1/gm8, with gm8 from the hand calculation below), so near 40 kHz the two are alike, and Tv alone reads the bus current as gain and drops the gate line's pole. At tt, 27 °C and 1.8 V, with Cc at 16.7 pF and no Rz, Tv gave 70.4° (`signoff run signoff/reference.toml`, 2026-12-25), where the full method gives 37.6° on a scratch copy of the same run's netlists. The test case `loop_nominal` shows the same error on a two-pole circuit whose answer is known.

The loop and cold-start rows run at every corner of the locked file, at -40, 27 and 125 °C, and at 1.4, 1.8 and 1.95 V whatever the corner's supply, which makes 63 conditions. The mismatch row takes 40 samples at tt, 27 °C and 1.8 V. The line bench takes its operating point at each corner's own supply and -40, 27 and 125 °C, 21 conditions, and from there sweeps the supply from 1.4 to 1.95 V in 50 mV steps. Each point of the sweep starts from the one before, so a dead state at the first point would be carried across the whole range. The bench therefore compares the sweep's `vref` at the corner's own supply with the operating point's, and a difference above 10 µV is printed as a line regulation of 1000, which fails the row. In the signoff run of 2026-12-26 the largest difference was 0.50 µV (tt, 27 °C). Two weaknesses remain. A peak of `vref` between two sweep points 50 mV apart would be missed, and the sweep's points no longer start from zero, so a supply at which the block would not start is not seen there. The cold starts of the start bench at 1.4, 1.8 and 1.95 V cover starting.

`benches/test_benches.py` runs each block of the benches' control scripts on small decks whose signals are DC, PWL and controlled sources with known answers. The decks lie in `tests/cases/benches/`, in `opamp_loop/`, `opamp_line/`, `opamp_start/`, `opamp_card/` and `startup_loop/`. The cases include a value just past and just inside each row's limit, a `vref` that never enters the band (300), two excursions in both orders, rising and falling `vref` over the supply range, a sweep moved from the operating point by just more and just less than 10 µV, a dead sweep, a loop of the wrong sign, and missing nets, which must make the run fail. The two weaknesses above are kept as listed expected failures, `test_peak_between_sweep_points` on the case `line_peak_between_sweep_points` and `test_sweep_points_start_from_zero` on `line_start_up_above_1v6`.

## Compensation

The gate bus carries the gates of five mirror units of 900 µm² each, and the loop bench reads 18.3 to 21.0 pF on it after extraction (`signoff run signoff/reference.toml`, 2026-12-26), more than twice the 7.6 to 8.4 pF that the plan assumed for a unit of 300 µm². M8 and the bias copy add another 900 µm² of gate on the op-amp's side. The gate line's pole, gm8 over that capacitance, then sits near 50 kHz, close to where the loop crosses unity.

Cc and Rz were found in three steps. The first two ran on the loop bench of the time, which used the behavioural start-up stand-in of the plan's study deck. It pulled both the gate line and `x` down with up to 2 µA while `vctat` was below 0.3 V, and it had no tail floor.

The first layout had Cc alone, 15 pF. Its settling missed by a hair at 27 °C (100.9 µs at ss_lowres_cold, `signoff sim signoff/reference.toml opamp_loop --at temp=-40,27,125`, 2026-12-25), and 16.7 pF passed. Those runs measured the margin with a voltage injection alone, which read 63 to 74°. With the full method the loop has far less. On the schematic netlists with 15 pF it gives 34.2° at tt, 27 °C and 1.8 V, and a 2 nA step into the gate line rings, its first three peaks (+154, -56 and +23 µV) falling by a ratio of about 0.38 each, which a second-order loop shows at a damping factor near 0.3, or a margin near 33° (scratch runs of 2026-12-25). The low margin is the likely reason why the settling time jumped about with Cc.

We then tried the ways to move the unity-gain frequency away from the gate line's pole, on scratch copies of the loop bench with the stand-in and the extracted netlists of the 16.7 pF layout, at tt, 27 °C and 1.8 V (2026-12-25).

| Change | Phase margin |
|---|---|
| none, Cc 16.7 pF | 37.6° |
| Cc 25 pF | 48.7° |
| Cc 33 pF | 56.7° |
| M7 and M8 twice as large, at twice the current | 47.6° |
| an ideal resistor in series with Cc, 100 kΩ | 59.2° |
| the same, 150 kΩ | 65.8° |
| the same, 200 kΩ | 68.9° |

A larger Cc costs area and slows settling, and doubling M7 and M8 costs half a unit of supply current. It raises the gate line's pole but leaves the unity-gain frequency where it was, because the second stage's gain 2 gm5 / gm8 does not change. Rz costs nothing in current and little area, so we took it. Its zero sits at 1/(2π Rz Cc), 54 kHz with the final sizes. At res low it moves up with Rz's sheet resistance, which is why ss_lowres_cold sets the least margin.

With the stand-in, settling was slow in two ways, and the sizes pulled them in opposite directions. When the stand-in let go, every mirror was fully on and `vb` lay well above `va`, so the op-amp lifted the gate line. `x` rose fast on the full tail current, but once the gate line overshot, the tail, which is biased from the gate line itself, was starved, and `x` came back slowly. In the cold, the load's diode node `d1` followed `vdd` up the ramp and was left near it, so M4 stayed off until M1 discharged the load's 800 µm² of gate with its share of a small tail current, while the stand-in's residual current held the core at `vctat` near 0.38 V (a scratch run at ff_highres_hot, -40 °C, 2026-12-25). A larger Cc or Rz slowed the way out of that state. An earlier signoff run with six segments of Rz (178 kΩ) and 16.7 pF gave a least margin of 64.4° but settled in 104.5 µs at ff_highres_hot, -40 °C. We swept both sizes on scratch copies of that run's extracted netlists, scaling the length of Rz's segments, at every corner and temperature at the corners' own supplies (2026-12-25).

| Cc | Rz | Slowest settling | Where | Least phase margin | Where |
|---|---|---|---|---|---|
| 13.4 pF | 178 kΩ | 60.0 µs | ff_highres_hot, -40 °C | 56.6° | ss_lowres_cold, 125 °C |
| 15.0 pF | 148 kΩ | 68.9 µs | ff_highres_hot, -40 °C | 58.1° | ss_lowres_cold, -40 °C |
| 15.0 pF | 178 kΩ | 87.5 µs | ff_highres_hot, -40 °C | 60.8° | ss_lowres_cold, 125 °C |
| 16.7 pF | 148 kΩ | 89.9 µs | ff_highres_hot, -40 °C | 62.0° | ss_lowres_cold, 125 °C |
| 16.7 pF | 178 kΩ | 104.5 µs | ff_highres_hot, -40 °C | 64.6° | ss_lowres_cold, 125 °C |
| 18.3 pF | 148 kΩ | 105.3 µs | ff_highres_hot, -40 °C | 65.5° | ss_lowres_cold, 125 °C |

With the stand-in we took 16.7 pF and five segments of Rz (148 kΩ), the pair that kept both rows with the most in hand. The signoff run of that layout (2026-12-25) settled in 97.5 µs at ff_highres_hot, -40 °C, where the sweep gave 89.9 µs, because the sweep scaled the six segments of the earlier layout rather than drawing five.

The third step came with the real start-up circuit, which replaced the stand-in (see [the start-up's document](startup.md)). It pulls `d1` down as well, which removes the slower of the two modes, and the tail floor keeps the tail from starving. The floor raises the first stage's gm and costs about 2° of phase margin. In the start-up's study, with 16.7 pF and five segments, the least margin fell to 59.9° at ss_lowres_cold, -40 °C and 1.95 V, and to 59.2° with the card's TC (scratch runs of 2026-12-25). The start-up settles fast enough to leave room for the larger Rz, so Rz went to six segments (178 kΩ, `ZERO_SEGMENTS` in `dipper-tiles/src/block/opamp.rs`). The signoff run of that layout gives a least margin of 62.7° and a slowest settling of 67.6 µs (section Results).

## Hand calculation

At low frequency the loop is three gains in a row. A change of the gate line moves each mirror unit's current by gm_u, and the core turns that into an input difference through R2 alone, because Q1 and the eight units of Q8 carry the same current and have the same small-signal resistance. The first stage drives gm1 times that difference into Cc and Rz, and the second stage returns 2 gm5 / gm8 of the voltage at `x` to the gate line, where the line's own capacitance C_gl adds a pole. The loop gain is then

    L(f) = gm_u R2 × gm1 (1 + j2πf Rz Cc) / (j2πf Cc) × 2 gm5 / gm8 / (1 + j2πf C_gl / gm8)

The gm values come from an earlier scratch copy of the loop bench on the schematic netlists that printed each device's gm at tt, 27 °C and 1.8 V (2026-12-25), before the tail floor and the start-up were added. It gave gm_u = 14.6 µS (a unit at 0.95 µA), gm1 = 6.03 µS (a pair device at 0.233 µA), gm5 = 3.97 µS and gm8 = 7.39 µS. R2 is 57.45 kΩ in the design point, and Rz is six of the divider's segments, 6 × 29.59 = 177.5 kΩ. The core's gain gm_u R2 is 0.84, and the second stage's 2 gm5 / gm8 is 1.07. The loop bench reads 19.5 pF on the bus at this condition (`signoff run signoff/reference.toml`, 2026-12-26), and M8 and the bias copy add a fifth of that for their 900 µm² of gate, so C_gl is about 23.4 pF. The three corner frequencies are then

    integrator:   0.84 × 1.07 × 6.03 µS / (2π × 16.7 pF) = 51.9 kHz
    gate line:    7.39 µS / (2π × 23.4 pF) = 50.3 kHz
    zero:         1 / (2π × 177.5 kΩ × 16.7 pF) = 53.7 kHz

and |L| falls to 1 where (51.9 kHz / f) × sqrt(1 + (f / 53.7 kHz)²) / sqrt(1 + (f / 50.3 kHz)²) = 1, at 50.3 kHz. The zero and the gate line's pole nearly cancel, so the crossing lies close to the integrator's frequency. The bench gives 70.5 kHz at the same condition (`signoff run signoff/reference.toml`, 2026-12-26), 40% above. With five segments and no floor the same model gave 47.0 kHz against the bench's 52.8 kHz (`signoff run signoff/reference.toml`, 2026-12-25), 12% above, so the gap has grown.

Most of the new gap is likely the floor, which the gm values leave out. It adds about 0.1 µA to a tail that carried 0.466 µA in the scratch copy (twice the pair device's 0.233 µA), and near weak inversion gm1 grows in proportion. A gm1 a fifth larger, about 7.3 µS, would move the model's crossing to about 61 kHz, with the bench 16% above it. The gm values have not been taken again with the floor in place, so until then the model agrees with the bench only to about 40%. A factor of 2 in any of the gains, a swapped ratio such as M7 at half of M6, or a zero at the wrong decade would still show. An AC run of the earlier scratch copy gave the core's gain, (v(`vb`) - v(`va`)) over the gate bus, as 0.840 at 1 kHz against 0.841 from gm_u R2. The phase margin does not follow from this model, because the tail is biased from the gate line and adds its own path around the second stage. The model gives 88° where the bench gives 68.1°.

## Results

The figures below come from `signoff run signoff/reference.toml -j 8` on commit efc594f (2026-12-26), with Cc at 16.7 pF, Rz at 178 kΩ on the supply's side of Cc and the start-up of [the start-up's document](startup.md) in place, on the extracted netlists. Each line is at the corner's own supply. The operating point, loop gain, unity-gain frequency, phase margin and bus capacitance come from the loop bench, the line regulation from the line bench and the settling from the cold-start bench, all copied from the logs of the run's bench folders.

| Corner | Supply | Temp | gate_v (V) | tail_v (V) | pair_v (V) | offset_mv | loop_gain_db | unity_hz | phase_margin_deg | gate_bus_pf | line_reg_mv_per_v | settle_us |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | -40 | 0.615 | 0.246 | 0.592 | 0.092 | 53.2 | 61.7k | 68.0 | 20.5 | 1.42 | 76.8 |
| tt | 1.8 | 27 | 0.707 | 0.208 | 0.774 | 0.086 | 56.6 | 70.3k | 67.6 | 19.5 | 1.10 | 65.6 |
| tt | 1.8 | 125 | 0.840 | 0.142 | 1.023 | 0.048 | 59.7 | 82.5k | 66.0 | 18.6 | 0.91 | 53.3 |
| ss_cold | 1.4 | -40 | 0.204 | 0.236 | 0.186 | -0.029 | 60.0 | 51.7k | 70.0 | 20.7 | 1.37 | 62.0 |
| ss_cold | 1.4 | 27 | 0.296 | 0.198 | 0.369 | -0.008 | 63.3 | 61.4k | 69.4 | 19.6 | 1.04 | 48.3 |
| ss_cold | 1.4 | 125 | 0.429 | 0.133 | 0.619 | -0.037 | 66.2 | 74.4k | 67.6 | 18.7 | 0.85 | 36.2 |
| ff_hot | 1.95 | -40 | 0.775 | 0.255 | 0.745 | 0.149 | 50.8 | 68.9k | 66.6 | 20.4 | 1.48 | 62.6 |
| ff_hot | 1.95 | 27 | 0.867 | 0.217 | 0.927 | 0.135 | 54.3 | 76.8k | 66.3 | 19.5 | 1.16 | 61.8 |
| ff_hot | 1.95 | 125 | 1.001 | 0.152 | 1.176 | 0.097 | 57.2 | 88.3k | 64.9 | 18.6 | 0.98 | 43.0 |
| sf_hot | 1.4 | -40 | 0.178 | 0.268 | 0.126 | -0.042 | 56.9 | 51.3k | 70.2 | 20.7 | 1.53 | 77.1 |
| sf_hot | 1.4 | 27 | 0.269 | 0.230 | 0.309 | -0.005 | 63.4 | 61.9k | 69.4 | 19.6 | 1.08 | 50.4 |
| sf_hot | 1.4 | 125 | 0.402 | 0.164 | 0.560 | -0.016 | 68.1 | 76.8k | 67.2 | 18.7 | 0.89 | 35.5 |
| fs_cold | 1.4 | -40 | 0.250 | 0.227 | 0.246 | -0.011 | 59.4 | 52.6k | 70.0 | 20.6 | 1.41 | 72.5 |
| fs_cold | 1.4 | 27 | 0.342 | 0.189 | 0.429 | 0.005 | 61.7 | 62.3k | 69.4 | 19.6 | 1.12 | 50.4 |
| fs_cold | 1.4 | 125 | 0.476 | 0.124 | 0.679 | -0.030 | 63.0 | 74.9k | 67.8 | 18.7 | 0.95 | 36.8 |
| ss_lowres_cold | 1.4 | -40 | 0.196 | 0.232 | 0.182 | -0.035 | 61.0 | 60.9k | 64.2 | 21.0 | 1.28 | 59.7 |
| ss_lowres_cold | 1.4 | 27 | 0.285 | 0.193 | 0.365 | -0.013 | 64.1 | 70.7k | 64.1 | 19.9 | 0.96 | 42.8 |
| ss_lowres_cold | 1.4 | 125 | 0.415 | 0.127 | 0.616 | -0.043 | 63.8 | 83.8k | 63.0 | 19.0 | 0.78 | 31.6 |
| ff_highres_hot | 1.4 | -40 | 0.231 | 0.263 | 0.188 | -0.007 | 58.1 | 45.8k | 75.2 | 20.4 | 1.58 | 69.1 |
| ff_highres_hot | 1.4 | 27 | 0.325 | 0.226 | 0.371 | 0.014 | 61.2 | 56.1k | 73.9 | 19.3 | 1.24 | 54.6 |
| ff_highres_hot | 1.4 | 125 | 0.461 | 0.161 | 0.621 | -0.003 | 66.0 | 70.4k | 71.0 | 18.4 | 1.07 | 42.3 |

Over all 63 conditions (every corner, -40, 27 and 125 °C, and 1.4, 1.8 and 1.95 V) the same run gives a phase margin of 61.9 to 75.2° (least at ss_lowres_cold, 125 °C, 1.95 V), a loop gain at 10 Hz of 50.2 to 68.1 dB (least at ff_highres_hot, -40 °C, 1.95 V), a unity-gain frequency of 45.8 to 90.7 kHz and a settling time of 31.0 to 84.4 µs (slowest at ff_highres_hot, -40 °C, 1.8 V). The input difference lies between -0.043 and +0.166 mV. Forty mismatch samples at tt give an input offset σ of 0.489 mV against the 0.7 mV allocation. The line regulation is 0.78 to 1.58 mV/V over the 21 conditions of the line bench (largest at ff_highres_hot, -40 °C), above the row's 1 mV/V at 14 of them, so that row stands in the pending list (design review U3). Every other row holds. The phase margin has the least in hand (1.9°, and 1.2° with the card's TC), then the tail's voltage (0.121 V against 0.1 V, at fs_cold, 125 °C, 1.95 V).

The line regulation is 1.9 to 3.6 times what the layout without the floor and the start-up gave at the same conditions (0.32 to 0.82 mV/V in the signoff run of 2026-12-25), and the input difference now moves with the supply. The floor's current follows `vdd`, the tail carries it, and the loop needs an input difference to keep M7's current at the gate line's share. The floors that were tried in its place are in [the start-up's document](startup.md).

The PSRR at 1 kHz is no longer measured here, because no row of the op-amp holds it and the reference's own PSRR bench will. The signoff run of 2026-12-26 before that change gave 46.1 to 56.9 dB over the 63 conditions, with the tail floor and the earlier start-up.

| Figure | Value | Run |
|---|---|---|
| Area | 59788 µm² | `signoff run signoff/reference.toml -j 8` on commit efc594f, 2026-12-26 |
| Wiring capacitance | 2204.4 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Centroid offsets of every ratioed group | 0.000 nm | `checks/centroid.py` on the op-amp's cells as `make check-centroid` runs it, on the build of 2026-12-26 |
| Inputs shorted by one met3 shape (`tests/faults/opamp_inputs_shorted.patch`) | LVS fails, "the ports inp and inn are shorted" | the fault entry of the same run |

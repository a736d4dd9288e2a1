# The op-amp

The op-amp holds the core in balance. Its inputs sit on the two PNP branches, and its output is the gate line that feeds every PMOS mirror unit of the reference. It has two stages, and the second works in current mode, so its offset is set by device ratios and not by its gain.

![dt_opamp](figures/dt_opamp.png)

## How it works

The first stage is the NMOS input pair M1 and M2 (`dt_nmos_pair`) on a tail source, with the PMOS load M3 and M4 (`dt_opamp_load`). M3 is diode-connected on `d1`, and M4 gives the stage's output `x`. M1 sits on the diode side and takes `inp`. M2 sits on the output side and takes `inn`, so a rise of `inp` pulls `d1` down, and M4 then pulls `x` up.

The second stage copies the first stage's load current. M5 has the load's size and its gate on `x`, so at balance, where `x` sits at `d1`, it carries half the tail current. M5 feeds M6, the diode of a 1:2 NMOS mirror (`dt_opamp_sink`), and M7 pulls twice that current out of the gate line `out`. M8 is a diode-connected half unit on the gate line (in `dt_opamp_bias`), which carries that current and sets the line's level. Every node of this path is referenced to `vdd` or `vss` the same way at any supply, so `x` does not have to move with `vdd` and the input needs no offset to follow it.

The tail is biased from the gate line itself. A half-unit copy beside M8 drives the NMOS diode of `dt_opamp_tail`, and the tail source mirrors it 1:1. The tail current is then half a unit current, M5 carries a quarter, and M7 and M8 half a unit, so M8 runs at the mirror unit's current density.

Cc, 16.7 pF of MIM capacitor (`dt_mim_cap`), runs from `x` through Rz, 148 kΩ of res_xhigh_po (`dt_opamp_zero`), to `vdd`. Cc makes `x` the loop's dominant pole, and Rz puts a zero near the gate line's own pole, which the mirror units' 20 pF of gates bring down to about 50 kHz. A capacitor from `x` to `vss` would cost about 40 dB of PSRR at 1 kHz (design review S5). The loop bench sets both sizes (section Compensation).

## Devices

| Device | Role | Size | Cell |
|---|---|---|---|
| M1, M2 | input pair, M1 on `inp`, M2 on `inn` | nfet, 4 fingers of W 15 µm, L 2 µm | `dt_nmos_pair` |
| M3, M4, M5 | first-stage load (M3 the diode, M4 on `x`) and its copy M5 | pfet, W 200 µm, L 2 µm each, 10 fingers of 20 µm | `dt_opamp_load` |
| M6, M7 | NMOS mirror 1:2, M7 pulls the gate line down | nfet, W 5 µm and 10 µm, L 4 µm, fingers of 2.5 µm | `dt_opamp_sink` |
| M8 | half-size mirror unit, diode-connected on the gate line | pfet, W 30 µm, L 15 µm, 2 fingers | `dt_opamp_bias` |
| bias | half-unit copy from the gate line, and the NMOS diode it feeds | pfet W 30 µm, L 15 µm; nfet W 5 µm, L 4 µm | `dt_opamp_bias`, `dt_opamp_tail` |
| tail | NMOS tail source | nfet, W 5 µm, L 4 µm | `dt_opamp_tail` |
| Cc | compensation from `x` to `vdd`, through Rz | cap_mim_m3_1, 16.7 pF in 10 plates | `dt_mim_cap` |
| Rz | zero of the compensation, from `x` to Cc | res_xhigh_po, 5 segments of 1.41 µm by 20 µm, 148 kΩ | `dt_opamp_zero` |

M8 and the bias copy are half of the mirror unit that `dt_pmos_mirror` uses (W 60 µm, L 15 µm), drawn from the same 15 µm by 15 µm finger. The study deck of the plan uses W 15 µm and L 10 µm, half of its W 30 µm by L 10 µm unit. The unit grew for mismatch (see the mirror's document), and a half unit must keep the unit's length and current density, or the gate line would sit away from where the mirror units need it.

Ratioed devices are drawn from equal unit fingers in common centroid, because their ratio errors add to the input offset. M3, M4 and M5 run m3 m4 m5 five times and then backwards, M6 and M7 run o o g g o o, and the tail and its diode t g g t. `make check-centroid` measures every device of these groups in the built GDS and finds each centroid 0.000 nm from its row's centre.

| Port | Net |
|---|---|
| `vdd`, `vss` | supplies, on met3 tracks above the row |
| `inp`, `inn` | inputs, on met3 at the left edge, `inp` above the row and `inn` below it |
| `out` | the gate line, on a met3 track above the row |

The inner nets `x` and `tail` are labelled on their met3 tracks in the top cell, so a bench can probe them.

## Layout

`dt_opamp` is the first block of the library. It places the signed-off cells as instances (README, section Hierarchy) in one row, tail, pair, load, sink, bias, Rz and capacitor from left to right, each in its own guard ring. The row router of `route.rs` wires them. Every pin leaves its cell on met2, a pin on a cell's top or bottom edge straight to a met3 channel on that side, and a pin on a side edge out into the gap beside the cell and up to the channel above. Each net has one met3 track in each channel that it reaches, and a net in both channels joins its two tracks with a met3 column right of the row. The tracks of those nets lie nearest the row, in the order of their columns, so no track crosses another net's column.

The capacitor stands at the end of the row rather than over the devices. The kit's rule capm.10 forbids capm across the edges of wells, diffusion, poly, li1 or met1, and over the op-amp's devices it would cross many. The deck that signoff runs does not hold capm.10, so no check would have caught it. The capacitor is the tallest cell, and the channel above the row lies above it, so most of the block's area is empty. A floorplan that folds the row around the capacitor would save much of it.

## The loop around the core

The op-amp's figures only mean something with the core around it, because the gate line's load sets the second pole and the PNPs set the input common mode. `benches/opamp_loop.sp` closes `dt_opamp` around the library's own cells: `dt_pmos_mirror` with its cascode gates on `vss`, `dt_pnp_array` for Q1 and Q8, `dt_resistor_core` for R2 and R5, and `dt_resistor_divider` for R3 and R4. Q3 is one kit PNP in the deck, `ibias` is held at 0.6 V and `vref` carries 1 pF. Until the start-up circuit is drawn, the bench uses the behavioural stand-in of the plan's study deck, which pulls both the gate line and `x` down with up to 2 µA while `vctat` is below 0.3 V. signoff runs the bench on the extracted netlists.

Every operating point comes from a 300 µs transient from zero (`optran 0 0 0 2u 300u 0`), never from direct iteration, which lands on false points in this block (design review S6 and S7). The bench sets no `.nodeset` or `.ic`. The supply is split into `vsupply`, which sets the DC level and carries the AC of the PSRR run, and `vramp`, which adds the cold-start ramp. A transient operating point holds a source with a time function at its time-zero value, so the level must never be set through the ramp source.

| Figure | How it is taken | Row |
|---|---|---|
| `gate_v` | gate line at the operating point | `opamp_gate`, at least 0.1 V |
| `tail_v` | tail node | `opamp_tail`, at least 0.1 V |
| `pair_v` | `x` less the tail node | `opamp_pair`, at least 0.1 V |
| `offset_mv` | v(`vb`) - v(`va`), signed | `opamp_offset`, within ±0.3 mV; `opamp_offset_sigma`, 40 samples at tt, σ at most 0.7 mV |
| `loop_gain_db` | loop gain at 10 Hz, opened between the op-amp's output and the mirrors' gate bus (see below) | `opamp_loop_gain`, at least 30 dB |
| `unity_hz`, `phase_margin_deg` | where the loop gain crosses 0 dB, and 180° plus its phase there. A loop that is positive at 10 Hz is moved down a turn, so its margin comes out negative | `opamp_phase_margin`, at least 60° |
| `gate_bus_pf` | capacitance of the mirrors' gate bus, from the injection current at 1 kHz | none |
| `psrr_1k_db` | -20 log of `vref` for 1 V of supply ripple at 1 kHz | none here; the reference's stretch row psrr_1k comes with its own bench |
| `line_reg_mv_per_v` | peak-to-peak of `vref` over operating points at 1.4, 1.6, 1.8 and 1.95 V, over 0.55 V | `opamp_line_regulation`, at most 2 mV/V |
| `line_offset_mv` | largest input difference over those operating points | `opamp_line_balance`, at most 5 mV |
| `settle_us` | time after a cold start on a 10 µs ramp at which `vref` last enters the band of 1% around the operating point, interpolated between samples. 300 if it is still outside at 300 µs | `opamp_settling`, at most 100 µs |

The loop is opened at the gate line by two AC runs, as Middlebrook's method asks. The first drives a series source `vinj` between the op-amp's output `gl` and the gate bus `gbus`, and the second a current `iinj` into `gl`. The voltage ratio Tv and the current ratio Ti combine into the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2). A voltage injection alone is exact only where the driving side is stiff against the load. Here the load is about 20 pF of gates and the driving side is M8's diode, about 135 kΩ (1/gm8, with gm8 from the hand calculation below), so near 40 kHz the two are alike, and Tv alone reads the bus current as gain and drops the gate line's pole. At tt, 27 °C and 1.8 V, with Cc at 16.7 pF and no Rz, Tv gave 70.4° (`signoff run signoff/reference.toml`, 2026-12-25), where the full method gives 37.6° on a scratch copy of the same run's netlists. The test case `loop_nominal` shows the same error on a stand-in whose answer is known.

Every row holds at every corner of the locked file and at -40, 27 and 125 °C. The loop-gain and phase-margin rows also run at 1.4, 1.8 and 1.95 V whatever the corner's supply, which makes 63 conditions. The line regulation takes an operating point from zero at each supply, rather than a DC sweep, because a sweep starts each point from the one before and would carry a dead state across the whole range. The four supplies are a short form. A peak of `vref` between two of them would be missed, and the test case `line_peak_between_points` shows it.

`benches/test_benches.py` runs each block of the bench's control script on small decks in `tests/cases/benches/opamp_loop/`, whose signals are DC, PWL and controlled sources with known answers. The cases include a value just past each row's limit, a `vref` that never enters the band (300), two excursions in both orders, rising and falling `vref` over the supply range, a loop of the wrong sign, and missing nets, which must make the run fail.

## Compensation

The gate bus carries the gates of five mirror units of 900 µm² each, and the bench reads 18.4 to 21.0 pF on it after extraction (`signoff run signoff/reference.toml`, 2026-12-25), more than twice the 7.6 to 8.4 pF that the plan assumed for a unit of 300 µm². M8 and the bias copy add another 900 µm² of gate on the op-amp's side. The gate line's pole, gm8 over that capacitance, then sits near 50 kHz, about where the loop crosses unity.

The first layout had Cc alone, 15 pF. Its settling missed by a hair at 27 °C (100.9 µs at ss_lowres_cold, `signoff sim signoff/reference.toml opamp_loop --at temp=-40,27,125`, 2026-12-25), and 16.7 pF passed. Those runs measured the margin with a voltage injection alone, which read 63 to 74°. With the full method the loop has far less. On the schematic netlists with 15 pF it gives 34.2° at tt, 27 °C and 1.8 V, and a 2 nA step into the gate line rings, its first three peaks (+154, -56 and +23 µV) falling by a ratio of about 0.38 each, which a second-order loop shows at a damping factor near 0.3, or a margin near 33° (scratch runs of 2026-12-25). The low margin is the likely reason why the settling time jumped about with Cc.

We then tried the ways to move the unity-gain frequency away from the gate line's pole, on scratch copies of the bench with the extracted netlists of the 16.7 pF layout, at tt, 27 °C and 1.8 V (2026-12-25).

| Change | Phase margin |
|---|---|
| none, Cc 16.7 pF | 37.6° |
| Cc 25 pF | 48.7° |
| Cc 33 pF | 56.7° |
| M7 and M8 twice as large, at twice the current | 47.6° |
| an ideal resistor in series with Cc, 100 kΩ | 59.2° |
| the same, 150 kΩ | 65.8° |
| the same, 200 kΩ | 68.9° |

A larger Cc costs area and slows settling, and doubling M7 and M8 costs half a unit of supply current. It raises the gate line's pole but leaves the unity-gain frequency where it was, because the second stage's gain 2 gm5 / gm8 does not change. Rz costs nothing in current and little area, so we took it. Its zero sits at 1/(2π Rz Cc), 64 kHz with the final sizes. At res low it moves up with Rz's sheet resistance, which is why ss_lowres_cold sets the least margin.

Settling is slow in two ways, and the sizes pull them in opposite directions. When the stand-in lets go, every mirror is fully on and `vb` lies well above `va`, so the op-amp lifts the gate line. `x` rises fast on the full tail current, but once the gate line overshoots, the tail, which is biased from the gate line itself, is starved, and `x` comes back slowly. In the cold, the load's diode node `d1` follows `vdd` up the ramp and is left near it, so M4 is off until M1 discharges the load's 800 µm² of gate with its share of a small tail current, while the stand-in's residual current holds the core at `vctat` near 0.38 V (a scratch run at ff_highres_hot, -40 °C, 2026-12-25). A larger Cc or Rz slows the way out of that state. The signoff run with six segments of Rz (178 kΩ) and 16.7 pF gave a least margin of 64.4° but settled in 104.5 µs at ff_highres_hot, -40 °C. We swept both sizes on scratch copies of that run's extracted netlists, scaling the length of Rz's segments, at every corner and temperature at the corners' own supplies (2026-12-25).

| Cc | Rz | Slowest settling | Where | Least phase margin | Where |
|---|---|---|---|---|---|
| 13.4 pF | 178 kΩ | 60.0 µs | ff_highres_hot, -40 °C | 56.6° | ss_lowres_cold, 125 °C |
| 15.0 pF | 148 kΩ | 68.9 µs | ff_highres_hot, -40 °C | 58.1° | ss_lowres_cold, -40 °C |
| 15.0 pF | 178 kΩ | 87.5 µs | ff_highres_hot, -40 °C | 60.8° | ss_lowres_cold, 125 °C |
| 16.7 pF | 148 kΩ | 89.9 µs | ff_highres_hot, -40 °C | 62.0° | ss_lowres_cold, 125 °C |
| 16.7 pF | 178 kΩ | 104.5 µs | ff_highres_hot, -40 °C | 64.6° | ss_lowres_cold, 125 °C |
| 18.3 pF | 148 kΩ | 105.3 µs | ff_highres_hot, -40 °C | 65.5° | ss_lowres_cold, 125 °C |

We took 16.7 pF and five segments of Rz (148 kΩ), the pair that keeps both rows with the most in hand. The signoff run of the redrawn layout confirms it (section Results), though it settles in 97.5 µs where the sweep gave 89.9 µs, because the sweep scaled the six segments of the earlier layout rather than drawing five. The margins are thin on both sides, so the real start-up circuit must not slow the start, and must cover the cold fast corners at higher supplies, where no row looks yet. Both slow modes belong to the stand-in as much as to the op-amp. A start-up that also pulls `d1` down would remove the slower one.

## Hand calculation

At low frequency the loop is three gains in a row. A change of the gate line moves each mirror unit's current by gm_u, and the core turns that into an input difference through R2 alone, because Q1 and the eight units of Q8 carry the same current and have the same small-signal resistance. The first stage drives gm1 times that difference into Cc and Rz, and the second stage returns 2 gm5 / gm8 of the voltage at `x` to the gate line, where the line's own capacitance C_gl adds a pole. The loop gain is then

    L(f) = gm_u R2 × gm1 (1 + j2πf Rz Cc) / (j2πf Cc) × 2 gm5 / gm8 / (1 + j2πf C_gl / gm8)

At tt, 27 °C and 1.8 V the kit's models give gm_u = 14.6 µS (a unit at 0.95 µA), gm1 = 6.03 µS (a pair device at 0.233 µA), gm5 = 3.97 µS and gm8 = 7.39 µS, from a scratch copy of the bench on the schematic netlists that printed each device's gm (2026-12-25). R2 is 57.45 kΩ in the design point, and Rz is five of the divider's segments, 5 × 29.59 = 147.95 kΩ. The core's gain gm_u R2 is 0.84, and the second stage's 2 gm5 / gm8 is 1.07. The bench reads 19.5 pF on the bus at this condition, and M8 and the bias copy add a fifth of that for their 900 µm² of gate, so C_gl is about 23.4 pF. The three corner frequencies are then

    integrator:   0.84 × 1.07 × 6.03 µS / (2π × 16.7 pF) = 51.9 kHz
    gate line:    7.39 µS / (2π × 23.4 pF) = 50.3 kHz
    zero:         1 / (2π × 147.95 kΩ × 16.7 pF) = 64.4 kHz

and |L| falls to 1 where (51.9 kHz / f) × sqrt(1 + (f / 64.4 kHz)²) / sqrt(1 + (f / 50.3 kHz)²) = 1, at 47.0 kHz. The bench gives 52.8 kHz at the same condition (`signoff run signoff/reference.toml`, 2026-12-25), 12% above. A factor of 2 in any of the gains, a swapped ratio such as M7 at half of M6, or a zero at the wrong decade would show. An AC run of the same scratch copy gave the core's gain, (v(`vb`) - v(`va`)) over the gate bus, as 0.840 at 1 kHz against 0.841 from gm_u R2. The phase margin does not follow from this model, because the tail is biased from the gate line and adds its own path around the second stage. The model gives 83° where the bench gives 68.0°.

## Results

The figures below come from `signoff run signoff/reference.toml` on 2026-12-25, with Cc at 16.7 pF and Rz at 148 kΩ, on the extracted netlists, each at the corner's own supply. They were copied from the logs of the run's bench folders.

| Corner | Supply | Temp | gate_v (V) | tail_v (V) | pair_v (V) | offset_mv | loop_gain_db | unity_hz | phase_margin_deg | gate_bus_pf | psrr_1k_db | line_reg_mv_per_v | settle_us |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | -40 | 0.615 | 0.253 | 0.585 | -0.012 | 71.7 | 44.9k | 67.8 | 20.5 | 56.5 | 0.58 | 77.0 |
| tt | 1.8 | 27 | 0.707 | 0.215 | 0.767 | -0.002 | 71.7 | 52.8k | 68.0 | 19.5 | 57.5 | 0.38 | 46.0 |
| tt | 1.8 | 125 | 0.840 | 0.149 | 1.017 | -0.019 | 74.5 | 63.1k | 67.8 | 18.6 | 58.3 | 0.32 | 24.2 |
| ss_cold | 1.4 | -40 | 0.204 | 0.238 | 0.184 | -0.068 | 71.0 | 44.8k | 68.1 | 20.7 | 51.9 | 0.59 | 52.7 |
| ss_cold | 1.4 | 27 | 0.296 | 0.200 | 0.367 | -0.038 | 71.7 | 52.6k | 68.3 | 19.6 | 56.0 | 0.39 | 31.7 |
| ss_cold | 1.4 | 125 | 0.429 | 0.135 | 0.617 | -0.051 | 71.3 | 63.2k | 67.8 | 18.7 | 57.4 | 0.33 | 18.8 |
| ff_hot | 1.95 | -40 | 0.776 | 0.266 | 0.735 | 0.003 | 70.8 | 44.9k | 67.7 | 20.4 | 56.7 | 0.56 | 74.8 |
| ff_hot | 1.95 | 27 | 0.867 | 0.227 | 0.917 | 0.011 | 71.4 | 52.6k | 68.1 | 19.5 | 57.6 | 0.37 | 44.1 |
| ff_hot | 1.95 | 125 | 1.001 | 0.162 | 1.167 | -0.005 | 76.0 | 64.9k | 67.4 | 18.6 | 58.6 | 0.33 | 24.4 |
| sf_hot | 1.4 | -40 | 0.178 | 0.270 | 0.124 | -0.089 | 63.3 | 45.1k | 68.2 | 20.7 | 44.7 | 0.82 | 56.2 |
| sf_hot | 1.4 | 27 | 0.269 | 0.232 | 0.307 | -0.035 | 71.4 | 53.8k | 68.1 | 19.6 | 55.8 | 0.40 | 33.3 |
| sf_hot | 1.4 | 125 | 0.402 | 0.166 | 0.557 | -0.038 | 76.2 | 65.8k | 67.3 | 18.7 | 57.6 | 0.32 | 19.9 |
| fs_cold | 1.4 | -40 | 0.251 | 0.229 | 0.244 | -0.058 | 72.8 | 44.7k | 68.2 | 20.6 | 54.2 | 0.50 | 47.4 |
| fs_cold | 1.4 | 27 | 0.342 | 0.192 | 0.426 | -0.035 | 71.8 | 52.9k | 68.3 | 19.6 | 56.5 | 0.37 | 24.3 |
| fs_cold | 1.4 | 125 | 0.476 | 0.127 | 0.676 | -0.053 | 69.3 | 63.0k | 68.0 | 18.6 | 57.4 | 0.35 | 22.3 |
| ss_lowres_cold | 1.4 | -40 | 0.196 | 0.234 | 0.181 | -0.070 | 72.2 | 54.6k | 62.0 | 21.0 | 52.5 | 0.59 | 30.4 |
| ss_lowres_cold | 1.4 | 27 | 0.285 | 0.195 | 0.364 | -0.040 | 72.6 | 62.9k | 62.3 | 19.9 | 57.8 | 0.39 | 25.8 |
| ss_lowres_cold | 1.4 | 125 | 0.415 | 0.129 | 0.614 | -0.055 | 67.1 | 74.3k | 62.0 | 19.0 | 59.2 | 0.33 | 22.5 |
| ff_highres_hot | 1.4 | -40 | 0.231 | 0.266 | 0.186 | -0.058 | 69.2 | 37.5k | 73.9 | 20.4 | 51.4 | 0.56 | 97.5 |
| ff_highres_hot | 1.4 | 27 | 0.325 | 0.229 | 0.368 | -0.029 | 70.7 | 46.0k | 73.6 | 19.3 | 54.6 | 0.37 | 60.2 |
| ff_highres_hot | 1.4 | 125 | 0.461 | 0.165 | 0.618 | -0.038 | 75.1 | 57.2k | 72.6 | 18.4 | 56.0 | 0.33 | 32.4 |

Over all 63 conditions of the AC rows (every corner, -40, 27 and 125 °C, and 1.4, 1.8 and 1.95 V) the same run gives a phase margin of 61.7 to 73.9° (least at ss_lowres_cold, -40 °C, 1.95 V), a loop gain at 10 Hz of 63.3 to 76.2 dB (least at sf_hot, -40 °C, 1.4 V), a unity-gain frequency of 37.3 to 74.3 kHz and a PSRR at 1 kHz of 44.7 to 60.5 dB. Forty mismatch samples at tt give an input offset σ of 0.620 mV against the 0.7 mV allocation, and they also print a phase margin of 67.4 to 69.1° and a settling time of 43.8 to 48.7 µs, which no row judges. Every row holds, the phase margin by 1.7° and the settling by 2.5 µs at their worst.

Those runs also settle where no row looks. At ff_highres_hot and -40 °C, `vref` takes 113.2 µs at 1.8 V and 110.8 µs at 1.95 V to enter its band, because the settling row runs only at each corner's own supply (1.4 V there). The start-up circuit must cover that case, as the plan already expects of 1.95 V and -40 °C.

| Figure | Value | Run |
|---|---|---|
| Area | 55358 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 2057.3 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Centroid offsets of every ratioed group | 0.000 nm | `make check-centroid`, 2026-12-25 |
| Inputs shorted by one met3 shape (`tests/faults/opamp_inputs_shorted.patch`) | LVS fails, "the ports inp and inn are shorted" | the fault entry of the same run |

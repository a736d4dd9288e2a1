# The PMOS mirror

Every current of the reference is a copy of one gate line. `dt_pmos_mirror` holds the five copies that the core needs, `out_a` to `out_e`, each one unit of pfet_01v8 with a cascode above it. The gate line comes from outside, from the op-amp's half-size diode M8, so the cell has no diode of its own. The cascode gates are tied to `vss` in the block, which puts each mirror drain about one VSG of the cascode above ground and keeps the unit saturated down to the lowest supply.

![dt_pmos_mirror](figures/dt_pmos_mirror.png)

## Unit

A unit is W 60 µm and L 15 µm, drawn as four fingers of 15 µm. Each finger has a cascode of its own, 15 µm wide and 0.5 µm long, so a unit's cascode is W 60 µm and L 0.5 µm. Two things set the size. The current of `out_b` against `out_a` must match within 0.6% (one sigma), and the gate line must stay above 0.1 V at ss, -40 °C and 1.4 V, where the unit needs its largest VSG. Area improves the first, and a wide unit the second, so we scaled W and L together at W/L = 4.

| Unit | Fingers | σ of `ab_error_pct`, 40 samples at tt | `gate_v` at ss_cold | Outcome |
|---|---|---|---|---|
| W 40 L 10 | 2 × 20 µm | 0.761% | not run | misses 0.6% |
| W 60 L 15 | 2 × 30 µm | 0.392% | 0.205 V | fails DRC rule LU.3 (39 markers) |
| W 60 L 15 | 4 × 15 µm | 0.454% | 0.207 V | chosen |

All three rows come from `signoff sim signoff/reference.toml mirror` on the extracted netlist on 2026-12-25. The W 40 L 10 unit gave 0.675% on the schematic (`signoff sim signoff/reference.toml mirror --corner tt --schematic`, 2026-12-25), so its miss is not an extraction effect. The 30 µm fingers put the middle of the diffusion more than 15 µm from the nearest n-tap, which rule LU.3 forbids. Four fingers of 15 µm keep the same W and L and pass.

The 40-sample figure can be checked against the kit's threshold mismatch. The kit gives pfet_01v8 a σ(VT) of 5.856 mV·µm / sqrt(W·L), which is 0.195 mV for one unit and 0.276 mV for the difference of two. The bench prints the unit's gm/ID, 15.38 V⁻¹ at tt and 27 °C (`signoff sim signoff/reference.toml mirror --corner tt`, 2026-12-25), so

    σ(ΔI/I) = gm/ID · σ(ΔVT) = 15.38 × 0.276 mV = 0.425%

against 0.454% from the samples. A sigma taken from 40 samples is itself uncertain by about 11%, so the two agree, and the threshold term explains nearly all of the spread. At the same gm/ID, a unit of 300 µm² would give about 0.74%.

## Placement

The mirror fingers stand in one row in the order a a b b c c d d e e e e d d c c b b a a, which is symmetric about the row's centre, so every output has its centroid there. Each pair of neighbouring fingers shares a source strip on `vdd` and sits on a diffusion island of its own, so each drain strip serves one output. A dummy finger with gate, source and drain on `vdd` closes each end of each row.

The cascode row lies above the mirror row, with each cascode finger directly above the drain it serves. Magic extracts a cascode over a shared drain as separate branches, so each mirror finger and its cascode are listed as their own devices (`m_out_a_0` with `c_out_a_0`, joined by the net `out_a_mid0`). An n-tap strip on `vdd` runs between the two rows, and an n-tap ring on `vdd` surrounds both in one n-well.

| Port | Layer | Net |
|---|---|---|
| `vdd` | met1, on the ring's left side | sources, n-well, dummies and ring |
| `gate` | met2, below the ring at its left end | gates of the mirror fingers |
| `cascode` | met2, above the ring at its left end | gates of the cascodes |
| `out_a` to `out_e` | met2 buses across the cascode row, leaving the ring on the right | drains of each output's cascodes |

The primitive behind the cell is `primitive::mirror`. It takes any unit with an even finger count, any number of outputs with their unit counts, the cascode length or no cascode row, and an optional diode unit on `gate`, which is how the op-amp's load and its copy will be drawn.

## Bench

`benches/mirror.sp` sets the gate line with a diode-connected pfet_01v8 of the unit's size, placed in the deck and fed with the core's PTAT current, 0.95 µA × T/300.15 K. It holds each output at the core's node voltage (0.80, 0.68 and 0.49 V at -40, 27 and 125 °C, interpolated in between) through a 0 V source, and ties `cascode` to 0 V. The operating point comes from a transient from zero. The currents are read from a second operating point by gmin stepping, because after the transient the source currents still carry its last step, and the bench prints how far the gate line moved between the two (`gate_shift_uv`). The output resistance of `out_c` is taken from an AC run at 1 Hz, because a 10 mV step at a cascoded output moves the current by less than the simulator's tolerance.

`benches/test_benches.py` runs the deck on stand-in cells made of current sources and resistors, whose errors and resistance are known, and compares the printed figures with them. It also compares `gate_v` with a lone diode at the same current.

## Results

On the extracted netlist, `signoff sim signoff/reference.toml mirror --corner NAME` for each corner, 2026-12-25:

| Corner | `gate_v` (V) | `rout_c_mohm` (MΩ) |
|---|---|---|
| tt | 0.708 | 2481 |
| ss_cold | 0.207 | 2205 |
| ff_hot | 1.000 | 3139 |
| sf_hot | 0.404 | 2303 |
| fs_cold | 0.252 | 2057 |
| ss_lowres_cold | 0.207 | 2205 |
| ff_highres_hot | 0.450 | 2278 |

Without mismatch the five output errors stay below 1e-8% at every corner. With 40 mismatch samples at tt, σ of `ab_error_pct` is 0.454%. The rows `mirror_gate`, `mirror_out_*_error`, `mirror_rout` and `mirror_ab_mismatch` of `signoff/reference.toml` are met in the `signoff run` of the same day.

The mismatch row is held at tt only. At ss_cold and fs_cold the same 40 samples give 0.585% and 0.584%, close to the 0.6% allocation, because the unit sits nearer weak inversion there and its gm/ID is higher.

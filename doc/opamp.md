# The op-amp

The op-amp holds the core in balance. Its inputs sit on the two PNP branches, and its output is the gate line that feeds every PMOS mirror unit of the reference. It has two stages, and the second works in current mode, so its offset is set by device ratios and not by its gain.

![dt_opamp](figures/dt_opamp.png)

## How it works

The first stage is the NMOS input pair M1 and M2 (`dt_nmos_pair`) on a tail source, with the PMOS load M3 and M4 (`dt_opamp_load`). M3 is diode-connected on `d1`, and M4 gives the stage's output `x`. M1 sits on the diode side and takes `inp`. M2 sits on the output side and takes `inn`, so a rise of `inp` pulls `d1` down, and M4 then pulls `x` up.

The second stage copies the first stage's load current. M5 has the load's size and its gate on `x`, so at balance, where `x` sits at `d1`, it carries half the tail current. M5 feeds M6, the diode of a 1:2 NMOS mirror (`dt_opamp_sink`), and M7 pulls twice that current out of the gate line `out`. M8 is a diode-connected half unit on the gate line (in `dt_opamp_bias`), which carries that current and sets the line's level. Every node of this path is referenced to `vdd` or `vss` the same way at any supply, so `x` does not have to move with `vdd` and the input needs no offset to follow it.

The tail is biased from the gate line itself. A half-unit copy beside M8 drives the NMOS diode of `dt_opamp_tail`, and the tail source mirrors it 1:1. The tail current is then half a unit current, M5 carries a quarter, and M7 and M8 half a unit, so M8 runs at the mirror unit's current density.

Cc, 15 pF of MIM capacitor (`dt_mim_cap`), runs from `x` to `vdd`. A capacitor from `x` to `vss` would cost about 40 dB of PSRR at 1 kHz (design review S5). Its size will be set by the loop bench with the extracted gate-line load.

## Devices

| Device | Role | Size | Cell |
|---|---|---|---|
| M1, M2 | input pair, M1 on `inp`, M2 on `inn` | nfet, 4 fingers of W 15 µm, L 2 µm | `dt_nmos_pair` |
| M3, M4, M5 | first-stage load (M3 the diode, M4 on `x`) and its copy M5 | pfet, W 200 µm, L 2 µm each, 10 fingers of 20 µm | `dt_opamp_load` |
| M6, M7 | NMOS mirror 1:2, M7 pulls the gate line down | nfet, W 5 µm and 10 µm, L 4 µm, fingers of 2.5 µm | `dt_opamp_sink` |
| M8 | half-size mirror unit, diode-connected on the gate line | pfet, W 30 µm, L 15 µm, 2 fingers | `dt_opamp_bias` |
| bias | half-unit copy from the gate line, and the NMOS diode it feeds | pfet W 30 µm, L 15 µm; nfet W 5 µm, L 4 µm | `dt_opamp_bias`, `dt_opamp_tail` |
| tail | NMOS tail source | nfet, W 5 µm, L 4 µm | `dt_opamp_tail` |
| Cc | compensation from `x` to `vdd` | cap_mim_m3_1, 15 pF in 9 plates | `dt_mim_cap` |

M8 and the bias copy are half of the mirror unit that `dt_pmos_mirror` uses (W 60 µm, L 15 µm), drawn from the same 15 µm by 15 µm finger. The study deck of the plan uses W 15 µm and L 10 µm, half of its W 30 µm by L 10 µm unit. The unit grew for mismatch (see the mirror's document), and a half unit must keep the unit's length and current density, or the gate line would sit away from where the mirror units need it.

Ratioed devices are drawn from equal unit fingers in common centroid, because their ratio errors add to the input offset. M3, M4 and M5 run m3 m4 m5 five times and then backwards, M6 and M7 run o o g g o o, and the tail and its diode t g g t. `make check-centroid` measures every device of these groups in the built GDS and finds each centroid 0.000 nm from its row's centre.

| Port | Net |
|---|---|
| `vdd`, `vss` | supplies, on met3 tracks above the row |
| `inp`, `inn` | inputs, on met3 at the left edge, `inp` above the row and `inn` below it |
| `out` | the gate line, on a met3 track above the row |

The inner nets `x` and `tail` are labelled on their met3 tracks in the top cell, so a bench can probe them.

## Layout

`dt_opamp` is the first block of the library. It places the signed-off cells as instances (README, section Hierarchy) in one row, tail, pair, load, sink, bias and capacitor from left to right, each in its own guard ring. The row router of `route.rs` wires them. Every pin leaves its cell on met2, a pin on a cell's top or bottom edge straight to a met3 channel on that side, and a pin on a side edge out into the gap beside the cell and up to the channel above. Each net has one met3 track in each channel that it reaches, and a net in both channels joins its two tracks with a met3 column right of the row. The tracks of those nets lie nearest the row, in the order of their columns, so no track crosses another net's column.

The capacitor stands at the end of the row rather than over the devices. The kit's rule capm.10 forbids capm across the edges of wells, diffusion, poly, li1 or met1, and over the op-amp's devices it would cross many. The deck that signoff runs does not hold capm.10, so no check would have caught it. The capacitor is the tallest cell, and the channel above the row lies above it, so most of the block's area is empty. A floorplan that folds the row around the capacitor would save much of it.

## Results

| Figure | Value | Run |
|---|---|---|
| Area | 48500.7 µm² | `signoff run signoff/reference.toml --only drc,lvs,pex`, 2026-12-25 |
| Wiring capacitance | 1889.1 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Centroid offsets of every ratioed group | 0.000 nm | `make check-centroid`, 2026-12-25 |
| Inputs shorted by one met3 shape (`tests/faults/opamp_inputs_shorted.patch`) | LVS fails, "the ports inp and inn are shorted" | `signoff run signoff/reference.toml --only lvs` on a patched copy, 2026-12-25 |

The op-amp's own figures (loop gain, phase margin, offset and the gate line's level at the corners) come from the loop bench around the core, which is not written yet.

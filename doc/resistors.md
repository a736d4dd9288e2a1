# The resistor arrays

The reference has four resistors, all of sky130_fd_pr__res_xhigh_po, the kit's 2 kΩ/sq p+ poly. R2 and R5 of the core sit in `dt_resistor_core` and use a segment 2.85 µm wide. R3 and R4 of the output divider sit in `dt_resistor_divider` and use a segment 1.41 µm wide. Every segment has a body 20 µm long, and each resistor is a series chain of equal segments, so the ratios that the sizing picks are ratios of segment counts. `dipper build` reads the counts, widths and lengths from the design point that `dipper size` writes (`build/sizing/design_point.toml`), so the cells follow the sizing without any copy of its numbers.

| Resistor | Cell | Segments | W x L (µm) | Between |
|---|---|---|---|---|
| R2 | `dt_resistor_core` | 4 | 2.85 x 20 | `r2_a`, `r2_b` |
| R5 | `dt_resistor_core` | 37 | 2.85 x 20 | `r5_a`, `r5_b` |
| R3 | `dt_resistor_divider` | 63 | 1.41 x 20 | `r3_a`, `r3_b` |
| R4 | `dt_resistor_divider` | 41 | 1.41 x 20 | `r4_a`, `r4_b` |

![dt_resistor_core](figures/dt_resistor_core.png)

![dt_resistor_divider](figures/dt_resistor_divider.png)

## Segment

A segment stands upright. Its body is the poly under the poly.rs marker (66/13), and a head of plain poly 2.08 µm long continues it at each end. Magic counts the last 80 nm of the marker as head too and asks for 2.16 µm of head past the body it extracts, which is where the 2.08 µm comes from. Each head holds contact slots of 0.19 x 2.0 µm (licon.1b and licon.1c), 0.52 µm apart as in Magic's own slots, with li1 over them and an mcon array up to a met1 pad. A 1.41 µm head takes two slots and a 2.85 µm head four. The segment is covered by NPC 95 nm past the poly, p-implant 110 nm past it and URPM 200 nm past it. The device accepts only the kit's widths of 0.35, 0.69, 1.41, 2.85 and 5.73 µm, a length of at least 0.5 µm, and sizes on the 5 nm grid.

Magic extracts each of the kit's widths as a model of its own with `l` alone, and its `l` is the length of the marker, 20 µm here. The schematic lists each segment in the same form, with the substrate as the third terminal, because that reads the same on both sides. signoff's LVS matched `sky130_fd_pr__res_xhigh_po w=1.41 l=20` just as well in a scratch run of `signoff run --only lvs` on single segments of four widths (2026-12-25), but netgen's setup for the kit treats the fixed-width models and the generic one as different devices. Two lines of `build/extracted/dt_resistor_divider.spice` show the form.

    X0 net_164_43_19_92 net_162_54_n2_08 vss sky130_fd_pr__res_xhigh_po_1p41 l=20
    X1 net_81_27_19_92 net_85_05_n2_08 vss sky130_fd_pr__res_xhigh_po_1p41 l=20

Note that signoff doesn't compare a resistor's third terminal, so LVS would pass a segment whose substrate the schematic puts on another net.

## Resistance of one segment

The model card of res_xhigh_po builds a segment from a body and two heads. At the tt corner the sheet resistance is 2000 Ω/sq, and the card narrows the segment by 0.056 µm and shortens it by 0.0592 µm. For the divider's segment

    weff = 1.41 - 0.056 = 1.354 µm,   leff = 20 - 0.0592 = 19.9408 µm
    body = 2000 × 19.9408 / 1.354 = 29 454.7 Ω
    head = 188.2 / (weff + 1.41) = 188.2 / 2.764 = 68.09 Ω, at 25 °C

The heads carry tc1 = -4.3e-4/K and tc2 = -1.3e-5/K² about 25 °C, so at 27 °C both heads together are 136.18 × 0.99909 = 136.06 Ω. In ngspice the body's card temperature coefficients have no effect (see "Sizing of the reference", section "Fitted constants"), so the segment is 29 454.7 + 136.1 = 29 590.7 Ω. The core's segment works out the same way, with weff = 2.794 µm, a body of 14 274.0 Ω and heads of 89.45 Ω, to 14 363.5 Ω. The card's body tc1 of -2.47e-3/K at tt would take about 0.5% off the body between 25 and 27 °C, which ngspice leaves out.

We checked the extracted cells with an operating point at tt and 27 °C. `signoff extract signoff/reference.toml dt_resistor_divider dt_resistor_core` wrote the netlists, and ngspice ran each in batch mode in `/tmp/res_op`, with a `.spiceinit` that sets one thread and puts the kit's `libs.tech/combined` folder on the source path. The divider's deck forces the sizing's fit current of 0.95 µA into each resistor, with both `_b` ends and `vss` at ground, and the core's deck is the same with R2 and R5.

    * dt_resistor_divider as extracted, 0.95 uA through R3 and R4, tt at 27 C
    .lib sky130.lib.spice tt
    .include build/extracted/dt_resistor_divider.spice
    xdivider r3a 0 r4a 0 0 dt_resistor_divider
    i3 0 r3a 0.95u
    i4 0 r4a 0.95u
    .option temp=27
    .control
    set numdgt=9
    op
    print v(r3a)/0.95e-6 v(r4a)/0.95e-6
    .endc
    .end

| Resistor | Hand calculation, one segment (Ω) | Sizing, `ohms` / segments (Ω) | Extracted, ngspice (Ω) | Extracted, per segment (Ω) |
|---|---|---|---|---|
| R2 | 14 363.5 | 14 363.5 | 57 453.05 | 14 363.26 |
| R5 | 14 363.5 | 14 363.5 | 531 378.0 | 14 361.57 |
| R3 | 29 590.7 | 29 590.7 | 1 863 344.8 | 29 576.9 |
| R4 | 29 590.7 | 29 590.7 | 1 212 851.2 | 29 581.7 |

The sizing column is from `dipper size` and the extracted columns from `ngspice -b divider_op.sp` and `ngspice -b core_op.sp`, all on 2026-12-25. The extracted chains come out 0.0015% (R2) to 0.047% (R3) low. The card scales each body by a term in its voltage to the substrate, and in a chain the upper segments sit up to 1.77 V above `vss`, while the sizing's fit held each segment at 0 V. Evaluating that term at each segment's voltage and summing over the chain predicts -0.001%, -0.013%, -0.046% and -0.030%, which accounts for the whole difference.

The extraction carries no wiring resistance, which matters most for R2, since it sets the core's current. R2's three straps span 10, 12 and 10 pitches of 3.33 µm, each with 0.32 µm more for its ends, which is 107.5 µm of met1 0.4 µm wide. At 125 mΩ/sq that is 269 squares and 33.6 Ω, or 0.06% of R2.

## Placement

Each cell is one row of segments on a pitch of the segment's width plus 0.48 µm (poly.9). The segments of each resistor go in mirrored pairs, so every pair has its centre at the row's centre. The left half takes the pairs one by one, each time from the resistor that is furthest behind its even share, which spreads a small resistor along the row. An odd segment left over goes to the middle, the resistor with the fewest segments nearest the centre. A dummy segment with both heads on `vss` closes each end of the row. One p-implant and one URPM cover the whole row, because the gaps between the segments' own would be under psdm.1 and urpm.2.

In `dt_resistor_core` R2's four segments stand at positions 5, 15, 27 and 37 of 41, and R5's odd segment takes the centre, so both centroids lie exactly on it. In `dt_resistor_divider` R3 and R4 alternate in the pattern r3 r4 r3 r4 r3 r3 r4 and so on, and their odd segments take the two middle positions. That leaves R3's centroid 15 nm and R4's 23 nm from the centre, against a pitch of 1890 nm.

A resistor joins its segments in order along the row, alternately at the top and bottom heads, starting at the top, so `NAME_a` is the bottom head of its first segment. The straps are met1 tracks 0.4 µm high beyond the heads, and each head reaches its track on a met2 riser, which crosses the other tracks without touching them. A strap takes the first track that is free over its span, so each side of both cells needs two tracks. The ends of each resistor leave on met2, straight up or down past the ring, and nothing but the heads' own pads lies over the segments. A p-tap guard ring on `vss` surrounds everything 0.6 µm away, which keeps its p-implant more than 0.38 µm from the row's (psdm.1), and the dummies' heads are tied to its sides on met1.

| Port | Layer | Net |
|---|---|---|
| `NAME_a` | met2, below or above the ring over the resistor's first segment | bottom head of the first segment |
| `NAME_b` | met2, below or above the ring over the resistor's last segment | free head of the last segment |
| `vss` | met1, on the ring's left side | substrate, dummies and guard ring |

The ports are `r2_a r2_b r5_a r5_b vss` in `dt_resistor_core` and `r3_a r3_b r4_a r4_b vss` in `dt_resistor_divider`. The primitive behind both is `primitive::resistor`, which takes one segment size and any list of named resistors with their segment counts.

## Results

| Figure | `dt_resistor_core` | `dt_resistor_divider` | Run |
|---|---|---|---|
| Size | 145.6 x 32.0 µm | 202.7 x 32.0 µm | bounding box of the GDS from `make build` in KLayout, 2026-12-25 |
| Area | 4663.7 µm² | 6494.8 µm² | `signoff run signoff/reference.toml --only drc,lvs,pex`, 2026-12-25 |
| Wiring capacitance | 100.2 fF | 185.3 fF | the same run |
| DRC, LVS, extraction | pass | pass | the same run |
| Centroid offsets | 0 nm for R2 and R5 | 15 nm for R3, 23 nm for R4 | `cargo test -p dipper-tiles --test resistors`, 2026-12-25 |

The tests in `dipper-tiles/tests/resistors.rs` check that each resistor's centroid, taken from the device centres that the cell records, lies within one pitch of the row's centre. A row of four segments of one resistor beside four of another fails that check, and so does a row whose centroid lies 5 nm past one pitch. `dipper/tests/cli.rs` compares the segment counts, widths and lengths of the built netlists with the design point, and refuses design points with a width that is not the kit's, a resistor of no segment, a length off the grid, another model, more segments than a row takes (10 000), or a missing or garbled file. `tests/faults/resistor_segment_dropped.patch` makes the divider cell ask the primitive for one segment of R4 fewer, so the drawing and the netlist both lose it and LVS still passes.

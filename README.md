# dipper-tiles

dipper-tiles is a Rust library of typed layout primitives for the SKY130 PDK, and a sub-bandgap voltage reference built from them. The reference is the current-mode circuit of "Thermocompensation principles of low-voltage reference sources" (section "Operating principle and circuit of the stabilizer"), ported to CMOS with the kit's vertical PNP, and gives about 0.59 V from a 1.4 V supply.

Every cell is described once, in Rust. A device enters a cell's device list only through the call that draws it, so the SPICE netlist and the GDS are written from one description and can't drift apart. LVS then checks that the drawing really forms the listed devices.

## Set-up

On a fresh machine two commands do everything:

```
make          # builds every view into build/
make test     # the layout checks, the unit tests, the tests of the checks and benches, then signoff
```

The kit is read from `$PDK_ROOT/sky130A`, and from `/opt/pdk/sky130A` when PDK_ROOT is unset.

`make` first runs `dipper size`, which reads the committed fit `sizing/fit.toml`, prints the sizing report, and writes the design point and the report into `build/sizing/` (`design_point.toml` and `report.txt`). `make fit` runs `dipper fit`, which fits the kit's PNP and resistor from ngspice and writes `sizing/fit.toml` again.

`make` then runs `dipper build`, which reads the design point, writes `build/gds/CELL.gds` and `build/spice/CELL.spice` for every cell and prints how long it took. `dipper build --kit KIT --grid N --ratio N --out DIR` changes the kit and the PNP array's parameters, `--pair-device MODEL --pair-width UM --pair-length UM --pair-fingers N` the input pair's, `--mim-capacitance PF --mim-unit UM` the capacitor's, and `--design-point FILE` the design point that the resistors are drawn from. Without `--design-point` it reads `DIR/sizing/design_point.toml` when that file exists, so `dipper size --out DIR` and `dipper build --out DIR` go together, and `build/sizing/design_point.toml` otherwise. `--help` or `-h` prints the usage of the program or of a subcommand.

`dipper floorplan` builds the cells in memory, places their outlines in the trial floorplan of the reference block and prints each instance with the area of the block, its cells and its channels. It writes the floorplan as a listing to `build/floorplan/dt_reference.csv`, from which `make figures` draws the picture in [the reference's document](doc/reference.md).

A kit that isn't on the machine, a missing or garbled design point, or a parameter that can't be drawn is refused with a message before anything is drawn. Sizes have upper bounds as well as lower ones: a finger width or gate length of at most 100 µm (where the kit's model bins end), 64 fingers a device, a PNP grid of at most 15, 256 capacitor plates and resistor segments of at most 200 µm. Every view is drawn and converted in memory, written into a staging folder beside the output and moved into place only when every destination can take it, so a failed build leaves the output folder as it was.

`make test` builds first, runs the layout checks of `make checks` on the built cells, then `cargo test`, the tests of the layout checks (`checks/test_*.py`), of the benches (`benches/test_benches.py`) and of the start-up's release (`benches/test_startup.py`), and last `signoff run signoff/reference.toml`. CI runs `.ci/run`, which installs the Debian packages it calls, runs `make test` and prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every layout and figure (DRC, LVS, extraction, benches) |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models, rule decks and the tools' set-up |
| Rust (cargo) | the library and the `dipper` program |
| ngspice | the sizing fit and the sizing tests, in batch mode with one thread |
| Python with klayout (`$PYTHON_EXE`) | the layout checks and their tests |

The project needs the machine's `signoff` command. Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. Until every row of the specification is met the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is still open.

GDS is written with the crate gds21 at 0.2.0. The newest version that crates.io lists is 3.0.0-pre.2, a pre-release, so we use the newest stable one.

## Devices

`Mos` draws a sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 from its finger width, gate length and finger count. The fingers stand side by side on one diffusion with source and drain strips alternating between them, so an even count puts the source at both ends. Every strip is 0.34 µm wide and contacted over its whole height on li1 and met1, and each gate is contacted on a poly head 0.3 µm past the diffusion. A pfet brings its own n-well.

The netlist lists one instance a device with `w`, `l` and `nf`. Both the kit's models and its netgen setup take `w` as the width of all fingers together, so four fingers of 15 µm are `w=60 nf=4`, and netgen adds up the fingers that Magic extracts one by one. A gate under 0.15 µm, a finger under 0.42 µm, no finger, a gate or finger over 100 µm, more than 64 fingers, another device name and a size off the 5 nm grid are refused.

A device on its own joins its gates on a met1 bar above the diffusion, its sources on a met1 bar below and its drains on a met2 bus across the middle. A primitive puts fingers of several devices on one diffusion with `Row` and wires them itself. Single nfets and pfets at the least size with one to four fingers, a 5 µm by 4 µm nfet, dt_pmos_pair and small pairs of both kinds passed DRC, LVS and extraction in a scratch run of `signoff` outside the project on 2026-12-25. They are not cells of the library, so CI doesn't run them.

`Resistor` draws one upright sky130_fd_pr__res_xhigh_po segment of one of the kit's widths (0.35, 0.69, 1.41, 2.85 or 5.73 µm) and a body length, with contacted heads up to met1. Magic extracts each kit width as a model of its own with `l` alone, so the netlist lists a segment the same way, for example `sky130_fd_pr__res_xhigh_po_1p41 l=20`. `MimCap` draws one sky130_fd_pr__cap_mim_m3_1 plate from 2 to 30 µm on a side, on met3 under a met4 pad, and lists its top plate first.

## Hierarchy

A block places the cells of a `Library` with `Cell::place`, giving each port of the placed cell exactly one net of the block. The GDS then holds each cell once with structure references to it, and the netlist lists the placed cells' subcircuits first and an `X` line for each instance, so each file stands alone. Instances may be mirrored about either axis or turned by 180°. An unknown cell, an instance name used twice, a port left unconnected, connected twice or not on the cell, and an origin off the 5 nm grid are refused. signoff's LVS extracts a block flat and netgen flattens the schematic's subcircuits to match it. A scratch block of two `dt_nmos_pair` instances passed DRC, LVS and extraction that way on 2026-12-25.

`route::place_row` places a list of cells in one row and wires every port to its net through met3 channels above and below the row, as described in the op-amp's document. A pin that lies more than a micron inside its cell's edge, a port without a pin, or a pin on a layer other than met1 to met4 is refused. `dt_opamp` is built that way, and `dipper build` builds it after the cells that it places. `route::place_rows` stacks such rows, each with channels of its own, and joins a net's tracks in different channels with a met4 column right of the rows. `dt_reference` is built that way.

The module `block` holds the op-amp `dt_opamp`, which places other cells, the start-up `dt_startup` with the tail floor `dt_opamp_floor`, and the reference `dt_reference` with its trial floorplan.

## Cells

### dt_pnp_array

A 5 x 5 array of sky130_fd_pr__pnp_05v5_W3p40L3p40 units on a 6.7 µm pitch. Q1 sits at the centre, Q8 takes the eight positions around it, and the 16 positions of the outer ring are dummies with emitter, base and collector on `vss`. Each unit has its own n-tap base ring and a p-tap collector ring on its outline, and the collector rings abut into one grid. The collector's psdm runs 0.125 µm past the tap on both sides, so the implants of neighbouring units overlap and the grid's outer edge keeps its enclosure. The array's own p-tap guard ring lies 1 µm outside the unit outline. Q8's emitters are joined on met1 and climb to met2 before the guard ring, whose met1 strap is closed. Q1's emitter leaves on met2.

| Port | Layer | Net |
|---|---|---|
| `e1` | met2, below the array | emitter of Q1 |
| `e8` | met2, above the array | emitters of the eight Q8 units |
| `vss` | met1, on the guard ring's left side | bases, collectors, dummies and guard ring |

The grid and the ratio are parameters. The grid must be odd and at least 5, and the ratio an even number of units that fits the core around Q1, so that both devices stay common-centroid.

| Figure | Value | Run |
|---|---|---|
| Area | 1451.6 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 13.2 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Implant enclosure (psd.5a, psd.5b, nsd.5b) | pass | `make check-implants`, 2026-12-27 |

### dt_pnp_unit

Q3 of the reference: one sky130_fd_pr__pnp_05v5_W3p40L3p40 unit of the array's kind, with its n-tap base ring and its p-tap collector ring, inside its own p-tap guard ring 1 µm outside the unit's outline. Base and collector are on `vss`, so the unit is a diode from `e` to ground. Q3 gives the divider its VBE copy, and since it sits in a cell of its own the divider's current stays out of the 1:8 pair, whose centroids and dummy ring are unchanged. The cell is drawn from the same unit, guard ring, bridges and emitter exit as `dt_pnp_array`.

| Port | Layer | Net |
|---|---|---|
| `e` | met2, below the ring | emitter of Q3 |
| `vss` | met1, on the guard ring's left side | base, collector and guard ring |

| Figure | Value | Run |
|---|---|---|
| Instance | `X0 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40`, extracted by Magic as the kit device | `signoff run signoff/reference.toml --only drc,lvs,pex`, 2026-12-26 |
| Outline | 9.95 x 11.325 µm | the same run |
| Area | 112.7 µm² | the same run |
| Wiring capacitance | 1.26 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Implant enclosure (psd.5a, psd.5b, nsd.5b) | pass | `make check-implants`, 2026-12-27 |

### dt_guard_ring

A p-tap ring on `vss` around an empty 10 x 10 µm core, inside an n-tap ring on `vdd` that sits in a ring of n-well. Both rings are 0.5 µm wide, 1 µm apart and strapped on li1 and met1 all the way round. The cell is there to prove the guard ring primitive before the blocks rely on it. The primitive draws a closed p-tap ring in the substrate, or an n-tap ring whose n-well covers the ring alone or everything inside it, a given distance around an outline, and labels its net on the met1 of its left side.

| Port | Layer | Net |
|---|---|---|
| `vdd` | met1, on the outer ring's left side | n-tap ring and its n-well |
| `vss` | met1, on the inner ring's left side | p-tap ring |

signoff's LVS refuses a schematic that holds no device, so the cell's LVS stands open in `signoff/pending` as a row of the tool, and `make check-rings` stands in for it.

| Figure | Value | Run |
|---|---|---|
| Area | 206.2 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 14.0 fF | the same run |
| DRC, extraction | pass | the same run |
| LVS | not run, no device in the schematic | the same run |
| Rings | both closed, `vss` inside `vdd`, holes of 10 and 13 µm | `make check-rings`, 2026-12-25 |

### dt_nmos_pair

The op-amp's input pair: two nfet_01v8 devices A and B of four fingers each, 15 µm wide and 2 µm long, so W/L is 30 and the gate area 120 µm² a device (findings R4 and R6 of the design review). The fingers run A B B A A B B A on one diffusion, so both devices share one centroid, and every strip between an A and a B finger is the common source `tail`. A dummy finger stands at each end on a diffusion of its own with gate, source and drain on `vss`, and a p-tap guard ring on `vss` surrounds the pair. A's gates are contacted above the diffusion and B's below, and each side is joined by a met1 bar.

| Port | Layer | Net |
|---|---|---|
| `da` | met2, right of the ring, top bus | drain of A |
| `tail` | met2, right of the ring, middle bus | sources of A and B |
| `db` | met2, right of the ring, bottom bus | drain of B |
| `ga` | met2, above the ring | gate of A |
| `gb` | met2, below the ring | gate of B |
| `vss` | met1, on the ring's left side | bulk, dummies and guard ring |

The pair takes any even finger count, and a finger of at least 1.38 µm, which holds the three buses across the diffusion. The buses stop short of a second row of vias that would leave under 85 nm of met2 around them (m2.5). Before that cap a finger of 2.5 µm failed DRC, and with it a pair of 2.5 µm fingers passed DRC and LVS in a scratch run of `signoff` on 2026-12-25. `--pair-device sky130_fd_pr__pfet_01v8` builds dt_pmos_pair instead, the same pair in an n-well inside an n-tap ring, with its bulk and dummies on `vdd`.

| Figure | Value | Run |
|---|---|---|
| Instances | `w=60 l=2 nf=4` for A and B, `w=15 l=2 nf=1` for each dummy | `dipper build`, 2026-12-25 |
| Area | 619.5 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 42.3 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Centroid offset of A and B | 0.000 nm each | `make check-centroid`, 2026-12-25 |

### dt_pmos_mirror

The reference's mirror: five outputs `out_a` to `out_e` of one pfet_01v8 unit each, W 60 µm and L 15 µm in four fingers of 15 µm, each finger under a cascode 15 µm wide and 0.5 µm long. The fingers run a a b b c c d d e e e e d d c c b b a a, so every output shares the row's centroid, with a dummy on `vdd` at each end of both rows and an n-tap ring on `vdd`. There is no diode unit, because the op-amp's M8 sets the gate line. The unit's size, the bench and the results are explained in [the mirror's document](doc/mirror.md).

| Port | Layer | Net |
|---|---|---|
| `vdd` | met1, on the ring's left side | sources, n-well, dummies and ring |
| `gate` | met2, below the ring | gates of the mirror fingers |
| `cascode` | met2, above the ring | gates of the cascodes |
| `out_a` to `out_e` | met2, right of the ring | drains of each output's cascodes |

| Figure | Value | Run |
|---|---|---|
| Instances | 20 mirror fingers `w=15 l=15 nf=1`, 20 cascodes `w=15 l=0.5 nf=1`, 4 dummies | `dipper build`, 2026-12-25 |
| Area | 13078 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 1927 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Lowest `gate_v`, at ss_cold | 0.207 V (at least 0.1 V) | the same run |
| Largest output error, any corner | below 1e-8% (within 1%) | the same run |
| Lowest output resistance of `out_c`, at fs_cold | 2057 MΩ (at least 100 MΩ) | the same run |
| σ of `out_b` against `out_a`, 40 samples at tt | 0.454% (at most 0.6%) | the same run |
| Centroid offset of each output | 0.000 nm | `make check-centroid`, 2026-12-25 |

### dt_opamp_bias

The op-amp's bias mirror on the gate line: M8, a diode-connected half unit that sets the gate line's level, and a half-unit copy that feeds the tail's bias diode on `nbias`. A half unit is the mirror unit's finger (W 15 µm, L 15 µm) in two fingers instead of four, so at half the unit current it runs at the unit's current density and the gate line sits where every mirror unit needs it. It is the mirror primitive without a cascode row and with a diode, and the fingers run `nbias gate gate nbias` between a dummy at each end.

| Port | Layer | Net |
|---|---|---|
| `vdd` | met1, on the ring's left side | sources, n-well, dummies and ring |
| `gate` | met2, below the ring | the gate line, gate and drain of M8 |
| `nbias` | met2, right of the ring | drain of the copy |

| Figure | Value | Run |
|---|---|---|
| Instances | `w=30 l=15 nf=2` for M8 and for the copy, 2 dummies | `dipper build`, 2026-12-25 |
| Area | 1930.2 µm² | `signoff run signoff/reference.toml --only drc,lvs,pex`, 2026-12-25 |
| Wiring capacitance | 262.9 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Centroid offset of M8 and the copy | 0.000 nm | `make check-centroid`, 2026-12-25 |

### dt_opamp_sink and dt_opamp_tail

The op-amp's two NMOS mirrors, from the mirror primitive with nfet_01v8 units in a p-tap ring on `vss` and no n-well. Both are drawn from one unit of two fingers, each 2.5 µm wide and 4 µm long, so every ratio comes from finger counts alone. In `dt_opamp_sink` M6 is the diode on `gate` (one unit, W 5 µm) and M7 sinks twice its current on `out` (two units, W 10 µm), which pulls the gate line down. The fingers run o o g g o o (o for M7, g for M6). In `dt_opamp_tail` the bias diode on `gate` and the tail source on `tail` are one unit each, in the order t g g t. Each row has a dummy on `vss` at both ends, and each pair of fingers shares a source strip on `vss`.

| Port | Layer | Net |
|---|---|---|
| `vss` | met1, on the ring's left side | sources, bulk, dummies and guard ring |
| `gate` | met2, below the ring at its left end | gates, and the diode's drain |
| `out` (sink), `tail` (tail) | met2, right of the ring | drain of M7, drain of the tail source |

| Figure | `dt_opamp_sink` | `dt_opamp_tail` | Run |
|---|---|---|---|
| Instances | `w=10 l=4 nf=4` (M7), `w=5 l=4 nf=2` (M6) | `w=5 l=4 nf=2` each | `dipper build`, 2026-12-25 |
| Area | 288.4 µm² | 223.9 µm² | `signoff run signoff/reference.toml --only drc,lvs,pex`, 2026-12-25 |
| Wiring capacitance | 21.2 fF | 14.2 fF | the same run |
| DRC, LVS, extraction | pass | pass | the same run |
| Centroid offsets | 0.000 nm | 0.000 nm | `make check-centroid`, 2026-12-25 |

### dt_opamp_load

The op-amp's first-stage load: three pfet_01v8 devices of W 200 µm and L 2 µm, each drawn as ten fingers of 20 µm. M3 is the diode on `d1`, M4 drives the stage's output `x` from the same gate, and M5 copies the load from `x` into the second stage's `n6`. The fingers stand in pairs on small diffusions with a shared `vdd` strip in the middle. They run in the order m3 m4 m5, repeated five times, and then the same thirty backwards, so all three devices have their centroid at the row's centre. A dummy on `vdd` ends the row on each side, and an n-tap ring on `vdd` surrounds it in one n-well. The gates on `d1` are contacted above the row and those on `x` below, and each side is joined by a met1 bar. The drains of M3 and M4 reach their own gate bars through met2 stubs. The primitive behind it, `primitive::load`, takes any group of equal pfet devices on two gate nets, and it refuses fingers whose middle lies more than 14.915 µm from the ring's contacts, which is how far Magic checks LU.3.

| Port | Layer | Net |
|---|---|---|
| `vdd` | met1, on the ring's left side | sources, n-well, dummies and ring |
| `d1` | met2, right of the ring, top bus | drain and gate of M3, gate of M4 |
| `n6` | met2, right of the ring, second bus | drain of M5 |
| `x` | met2, right of the ring, bottom bus | drain of M4, gate of M5 |

| Figure | Value | Run |
|---|---|---|
| Instances | `w=200 l=2 nf=10` for M3, M4 and M5, `w=20 l=2 nf=1` for each dummy | `dipper build`, 2026-12-25 |
| Area | 2096.2 µm² | `signoff run signoff/reference.toml --only drc,lvs,pex`, 2026-12-25 |
| Wiring capacitance | 439.0 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Centroid offsets of M3, M4 and M5 | 0.000 nm each | `make check-centroid`, 2026-12-25 |

### dt_opamp

The two-stage op-amp with a current-mode second stage, the library's first block. It places `dt_opamp_tail`, `dt_nmos_pair`, `dt_opamp_load`, `dt_opamp_sink`, `dt_opamp_bias`, `dt_opamp_floor`, `dt_opamp_zero` and `dt_mim_cap` as instances in one row and wires them through met3 channels above and below it. The circuit, the devices, the layout, the benches around the core's cells and their results at every corner are explained in [the op-amp's document](doc/opamp.md), and its start-up in [the start-up's document](doc/startup.md).

| Port | Layer | Net |
|---|---|---|
| `vdd`, `vss` | met3, tracks above the row | supplies |
| `inp` | met3, left edge, above the row | gate of M1, on the load's diode side |
| `inn` | met3, left edge, below the row | gate of M2, on the output side |
| `out` | met3, track above the row | the gate line |

`x`, `tail`, `n6` and `d1` are labelled on their met3 tracks in the top cell, so the benches reach them and the start-up connects to them.

| Figure | Value | Run |
|---|---|---|
| Area | 59788 µm² | `signoff run signoff/reference.toml -j 8` on commit efc594f, 2026-12-26 |
| Wiring capacitance | 2204.4 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Planted fault `opamp_inputs_shorted` | LVS fails, "the ports inp and inn are shorted" | `signoff run signoff/reference.toml --only lvs` on a patched copy, 2026-12-25 |

### dt_startup

The start-up circuit: a pull-up of six long pfets with their gates on `vctat` feeds a diode, three nfet copies of the diode pull the gate line, `x` and `d1` down, and two nfets in series release them, ms on the op-amp's `n6` and mv on `vctat`, so the pulls let go only once the second stage runs and the core is up. A pfet capacitor of W 16 µm and L 8 µm couples the supply ramp into the control node, so it fires during the ramp. The nfets stand in a p-tap ring on `vss`, the pulls on one diffusion and md, ms and mv on diffusions of their own, and the pfets in one n-well inside an n-tap ring on `vdd` above it. The circuit, its study and its results are in [the start-up's document](doc/startup.md).

| Port | Layer | Net |
|---|---|---|
| `vdd` | met1, on the upper ring's left side | the start-up's own supply pin |
| `vss` | met1, on the lower ring's left side | sources, bulk and guard ring |
| `vctat` | met2, top edge | gates of the pull-up and of mv |
| `sense` | met2, bottom edge | gate of ms, on `n6` |
| `pull_gate`, `pull_x`, `pull_d1` | met2, right edge | drains of the three pulls |

| Figure | Value | Run |
|---|---|---|
| Instances | pull-up 6 × `w=0.42 l=15`, capacitor `w=16 l=8 nf=4`, diode `w=0.42 l=4`, pulls `w=10`, `w=5` and `w=2.5` at `l=4`, release ms `w=5 l=4` and mv `w=10 l=1` | `dipper build`, 2026-12-26 |
| Area | 1,488.1 µm² | `signoff run signoff/reference.toml -j 8` on commit efc594f, 2026-12-26 |
| Wiring capacitance | 153.9 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Planted fault `startup_disabled` | row opamp_settling_corner fails | the same run |

### dt_opamp_floor

The op-amp's tail floor: six pfets of W 0.42 µm and L 15 µm in series from `vdd` to `floor`, every gate on `vss`, in an n-tap ring on `vdd`. In `dt_opamp` it feeds about 0.1 µA into the tail's bias diode `nbias`, so the tail keeps some current when the gate line rises during the start.

| Port | Layer | Net |
|---|---|---|
| `vdd` | met1, on the ring's left side | sources, n-well and ring |
| `vss` | met2, bottom edge | the six gates |
| `floor` | met2, right edge | the chain's end, `nbias` in `dt_opamp` |

| Figure | Value | Run |
|---|---|---|
| Area | 236.5 µm² | `signoff run signoff/reference.toml`, 2026-12-26 |
| Wiring capacitance | 46.3 fF | the same run |
| DRC, LVS, extraction | pass | the same run |

### dt_mim_cap

The op-amp's compensation capacitor: 16.7 pF of sky130_fd_pr__cap_mim_m3_1 in ten equal plates in parallel, each 28.73 µm square, in rows of four from the bottom left. The loop bench sets the value (see [the op-amp's document](doc/opamp.md)). One plate can't reach 16.7 pF, because the kit's plates stop at 30 µm (1.82 pF), so the primitive takes the fewest square units that can and sizes them to the nearest 5 nm. The plates stand 1.5 µm apart on one met3 sheet, which is the bottom plate. Each top plate is filled with via3 up to its own met4 pad, and met4 straps join the pads. Nothing is drawn below met3, so the cell can be placed over the op-amp, whose own wiring must then stay off met3 and met4 there. `dipper build --mim-capacitance PF` draws another value, and `--mim-unit UM` fixes the unit's side and takes the nearest whole count.

| Port | Layer | Net |
|---|---|---|
| `top` | met4, tab above the middle of the top row | top plates |
| `bottom` | met3, tab below the middle of the bottom row | bottom plates |

The capacitance follows the kit's model card at the typical corner, with an area coefficient of 2.00 fF/µm² and a perimeter coefficient of 0.19 fF/µm after 0.025 µm is taken off both w and l. With w = l = 28.73 µm the effective side is 28.705 µm, and one unit holds 2.00 × 28.705² + 0.19 × 2 × (28.705 + 28.705) = 1647.95 + 21.82 = 1669.77 fF. The ten units hold 16697.7 fF, 0.014% under 16.7 pF. An AC run of the built netlist in ngspice at 1 kHz with the kit's typical models gives 16681.1 fF, 0.1% under the sum (`cargo test -p dipper-tiles --test capacitance`, 2026-12-25, which fails beyond 0.5%).

`dipper build` also writes `dt_mim_strip`, the same 16.7 pF as 13 plates of 25.18 µm in one row, 346.84 by 28.68 µm, which `dt_reference` places as a strip of the mirror's width. A scratch run of `signoff` on 2026-12-26 gave 741.4 fF of wiring capacitance between its plates. In `signoff run signoff/reference.toml --only drc,lvs,pex -j 3` on commit a33d99d (2026-12-26) it passed DRC, LVS and extraction, with an area of 9947.4 µm² and 910.3 fF of wiring capacitance in all.

Of the extracted wiring capacitance, 741.7 fF lies between `top` and `bottom` (`signoff run signoff/reference.toml`, 2026-12-25). Most of it is met4 over the plates, which Magic's extraction counts as if the MIM's top plate did not lie between met4 and met3, so a bench on the extracted netlist sees about 17.4 pF. We keep the drawing and read the figure as an over-estimate. The kit's rule capm.10 (capm must not straddle the edges of well, diffusion, poly, li1 or met1) is not in the deck that signoff runs, so it is not checked yet. It matters once the cell sits over the op-amp.

| Figure | Value | Run |
|---|---|---|
| Instances | 10 × `w=28.73 l=28.73` | `dipper build`, 2026-12-25 |
| Capacitance, typical corner | 16697.7 fF | the same run |
| Area | 11208 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 886.2 fF | the same run |
| DRC, LVS, extraction | pass | the same run |

### dt_opamp_zero

Rz, the resistor in series with the op-amp's compensation capacitor: six segments of sky130_fd_pr__res_xhigh_po, 1.41 µm wide and 20 µm long, in series, 178 kΩ at the typical corner (six of the divider's 29.59 kΩ segments). It grew from five segments with the tail floor, which costs about 2° of phase margin (see [the start-up's document](doc/startup.md)). Its zero cancels most of the phase that the gate line's pole takes near the loop's unity-gain frequency (see [the op-amp's document](doc/opamp.md)). It is drawn by the resistor primitive of `dt_resistor_divider`, with a dummy on `vss` at each end and a p-tap guard ring on `vss`.

| Port | Layer | Net |
|---|---|---|
| `rz_a`, `rz_b` | met2, above or below the ring | the two ends, the capacitor's top plate `xz` and `vdd` in `dt_opamp` |
| `vss` | met1, on the ring's left side | substrate, dummies and guard ring |

| Figure | Value | Run |
|---|---|---|
| Instances | 6 × `l=20` of sky130_fd_pr__res_xhigh_po_1p41 in series | `dipper build`, 2026-12-26 |
| Area | 509.7 µm² | `signoff run signoff/reference.toml`, 2026-12-26 |
| Wiring capacitance | 8.7 fF | the same run |
| DRC, LVS, extraction | pass | the same run |

### dt_resistor_core and dt_resistor_divider

The reference's resistors, as series chains of equal sky130_fd_pr__res_xhigh_po segments with a body 20 µm long. `dt_resistor_core` holds R2 (4 segments) and R5 (37 segments) at 2.85 µm width, and `dt_resistor_divider` holds R3 (63 segments) and R4 (41 segments) at 1.41 µm. `dipper build` reads the counts, widths and lengths from the design point that `dipper size` writes, so a new design point redraws both cells. The segments of both resistors of a cell are interleaved in one row in mirrored pairs, with a dummy on `vss` at each end and a p-tap guard ring on `vss`. The segment, a hand calculation of its resistance against the sizing and an extracted operating point, and the placement are explained in [the resistors' document](doc/resistors.md).

| Port | Layer | Net |
|---|---|---|
| `r2_a`, `r2_b`, `r5_a`, `r5_b` (core) | met2, above or below the ring | the two ends of each resistor |
| `r3_a`, `r3_b`, `r4_a`, `r4_b` (divider) | met2, above or below the ring | the two ends of each resistor |
| `vss` | met1, on the ring's left side | substrate, dummies and guard ring |

| Figure | `dt_resistor_core` | `dt_resistor_divider` | Run |
|---|---|---|---|
| Area | 4663.7 µm² | 6494.8 µm² | `signoff run signoff/reference.toml --only drc,lvs,pex`, 2026-12-25 |
| Wiring capacitance | 100.2 fF | 185.3 fF | the same run |
| DRC, LVS, extraction | pass | pass | the same run |
| Centroid offsets | 0 nm for R2 and R5 | 15 nm for R3, 23 nm for R4 (pitch 1890 nm) | `cargo test -p dipper-tiles --test resistors`, 2026-12-25 |
| Segments, sizes and weight against the design point | pass, weight 0.605769 | | `make check-resistors`, 2026-12-25 |

### dt_reference

The whole reference as one block. It places the resistor arrays, the start-up, the tail floor, Rz, Q3, the PNP array, the op-amp's devices, the mirror and the capacitor strip `dt_mim_strip` in five rows and wires them with `route::place_rows`. The netlist is the one of the op-amp's benches, with the op-amp's cells placed directly. The rows, the wiring and the area are explained in [the reference's document](doc/reference.md).

| Port | Layer | Net |
|---|---|---|
| `vdd`, `vss` | met3, highest track of the net | supplies |
| `vref` | met3, track above the resistor row | the reference's output, the divider's tap |
| `ibias` | met3, track above the mirror | the mirror's fifth output |

`va`, `vb`, `gl`, `x`, `d1`, `n6`, `vctat`, `vptat` and `tail` are labelled on their highest met3 track in the top cell, so the benches can probe them.

| Figure | Value | Run |
|---|---|---|
| Outline | 372.25 x 224.32 µm | `signoff run signoff/reference.toml --only drc,lvs,pex -j 3` on commit a33d99d, 2026-12-26 |
| Area | 83,503 µm², against the stretch row's 50,000 µm² | the same run |
| Wiring capacitance | 5084.3 fF | the same run |
| DRC, LVS, extraction | pass | the same run |
| Settling after a 10 µs ramp, worst of 63 conditions (1.4, 1.8 and 1.95 V at -40, 27 and 125 °C) | 86.3 µs; fails 100 µs between these supplies in the cold | `signoff run signoff/reference.toml -j 8` on the tree of commit 341d8d6, 2026-12-26; the miss between supplies from a review's runs on the start-up bench's deck (design review U6) |
| Supply current at 1.8 V and 27 °C | 6.66 µA at tt, 7.76 µA at most | the same run |
| Box-method TC, -40 to 125 °C | 33.6 ppm/°C at tt, 34.3 ppm/°C at most | `signoff run signoff/reference.toml -j 8` on commit f0f4283, 2026-12-26 |
| vref at 1.4 V against 1.8 V | 0.108% at most | the same run |
| Line regulation, 1.4 to 1.95 V | 1.58 mV/V at most | the same run |
| Planted fault `pnp_ratio_one` | row tc fails, 1,532 to 6,123 ppm/°C | the same run |

## Layout checks

### Geometry check

`checks/geometry.py` reads the built GDS of `dt_pnp_array` with KLayout's Python module and checks what LVS can't see. It finds each emitter as p+ diffusion inside a PNP-marked n-well and follows its contacts and metals to the label of its net (`e1`, `e8` or `vss`). The unit outline is the extent of the collector rings whose holes each hold one emitter, and the array's centre is the centre of that outline. The check fails when any of these holds:

- the centroid of Q1's or Q8's emitters lies more than one grid step (5 nm) from the centre,
- a position of the outer ring is empty, or holds a unit whose emitter or base is not on `vss`,
- no closed p-tap ring lies wholly outside the unit outline, or the nearest such ring is closer to it than the set gap of 1000 nm or is not on `vss`,
- an emitter is on no labelled net or on a net with two labels,
- the units don't form an odd square grid, a position holds two emitters, an emitter lies outside the unit outline, or a dummy has no base tap,
- the file, a layer or a label is missing, or the GDS can't be read.

The units' collector rings abut into a closed contour on the outline, so they never count as the array's ring.

`make check-geometry` builds the array and runs the check with `$PYTHON_EXE` (by default `/opt/eda/bin/python3`, which must have the klayout module). `make test` runs it, and also `checks/test_geometry.py`, which draws each case of `tests/cases/geometry/` into a temporary GDS and checks the verdict and the messages. Two planted faults in `signoff/reference.toml` must fail it. `pnp_off_centre` exchanges the Q8 unit right of Q1 with the dummy beyond it, and `guard_ring_deleted` drops the tap, implant and tap contacts of the array's ring.

| Figure | Value | Run |
|---|---|---|
| Centroid offset of Q1 (`e1`) | 0.000 nm | `make check-geometry`, 2026-12-25 |
| Centroid offset of Q8 (`e8`) | 0.000 nm | the same run |
| Dummies on `vss` | 16, every ring position | the same run |
| Guard ring | closed, 1000 nm from the unit outline | the same run |

### Centroid check

`checks/centroid.py` reads a pair's GDS and takes each gate as poly over diffusion. It follows the poly through its contacts and metals to the label of its net, so each finger belongs to the device whose gate net it is on, and fingers on the dummy net are only counted. A device's centroid is the area-weighted mean of its gates, and the pair's centre is the centre of the box around both devices' gates. The check fails when a device's centroid lies more than 5 nm from that centre, when a finger is on no labelled net or on another net, when a device has no finger, or when the file, a layer or a label is missing. `make check-centroid` runs it on `dt_nmos_pair`, and `checks/test_centroid.py` draws the cases of `tests/cases/centroid/`. Among them are an A B A B pair, one finger moved just inside and just past 5 nm, and unequal offsets of A and B in both orders.

The fingers of a mirror share one gate net, so `--by drain` tells them apart by where their drains lead. A finger on the shared gate (`--gate`) has one strip on the source net (`--source`) and its drain on the other side. The drain either carries an output's label or leads through one series finger, a cascode, to a strip that does. Fingers on other gate nets, such as the cascodes, are left out of the centroids and counted. A device named after a gate net is the diode whose drain lies on that gate, and `--gate` may be given twice for a group whose devices sit on two gate nets. A finger whose drain reaches no labelled net, or whose strips are both on the source, can't be assigned and fails. `make check-centroid` runs this mode on `dt_pmos_mirror`, `dt_opamp_bias`, `dt_opamp_sink`, `dt_opamp_tail` and `dt_opamp_load` (with its two gate nets `d1` and `x`), and the cases of `tests/cases/centroid/mirror/` are drawn by `checks/mirror_drawing.py`. Among them are a mirror without cascodes, a diode beside an output, an output on a second gate net, a finger moved to and just past 5 nm, unequal offsets of `out_b` and `out_c` in both orders, a drain joined to `vdd` and a cascode whose output is left open.

### Ring check

`checks/rings.py` checks that each ring it is given is a closed tap of its kind on its own labelled net, that the rings nest in the order given, and that every diffusion lies inside the innermost one. An n-tap that leaves its n-well fails too. LVS can't see a ring with a gap in one side, because the open ring is still one net, so this check catches it (case `p_ring_slot`), a missing ring label fails here as well (case `label_missing`), and so does a met1 strap that shorts the `vss` ring to the `vdd` ring (case `supplies_strapped`). `make check-rings` runs it on `dt_guard_ring` and on the ring of `dt_nmos_pair`, and `checks/test_rings.py` draws the cases of `tests/cases/rings/`.

### Implant check

`checks/implants.py` checks the kit's rules psd.5a, psd.5b, nsd.5a and nsd.5b: psdm and nsdm must enclose each diffusion and tap of their kind by 0.125 µm, except on a butting edge, where a diffusion meets a tap of the other kind. signoff's DRC runs the kit's `sky130A_mr.drc`, which has no implant enclosure rule, and Magic, which reads a drawn implant only to tell the kind of each diffusion and tap and keeps no implant shape to measure. An implant edge that lies on the edge of its tap passes both, so this check stands in for the four rules. It also fails on a diffusion or tap under no implant, and on a cell with neither, which it can't check. The enclosure is measured by growing each shape with square corners, which at a corner asks more than the rule's Euclidean distance; the case `notch_in_implant_corner` shows this and stays in `checks/test_implants.py` as an expected failure.

`make check-implants` runs it on every cell of `signoff/reference.toml` but `dt_mim_cap` and `dt_mim_strip`, which hold no diffusion or tap, and `checks/test_implants.py` draws the cases of `tests/cases/implants/`. Among them are an enclosure of 125 nm and one of 120 nm for each of the four rules, short on a different side in each, a collector ring whose psdm ends on the tap's outer edge, abutting rings that share their implant, butted diffusion and tap, an implant split across one diffusion, and two diffusions with the short one first and second. Run on the cells of commit a2aaadd (`checks/implants.py` on a build of that tree, 2026-12-27), it gave one shortfall in `dt_pnp_unit`, one in `dt_pnp_array` and two in `dt_reference`, each the outer edge of a collector grid, the same cells and places as a KLayout run of psd.5a reported on that commit. On the cells of this commit every cell passes (`make check-implants`, 2026-12-27).

### Resistor check

`checks/resistors.py` reads the extracted netlists of `dt_resistor_core` (R2, R5) and `dt_resistor_divider` (R3, R4) and compares them with the design point in `build/sizing/design_point.toml`. signoff's LVS compares each resistor's merged size with the schematic within 1%, but it can't see how many segments a resistor has, and the schematic comes from the same description as the drawing. The check follows each resistor's chain of res_xhigh_po segments from `NAME_a` to `NAME_b`, and segments with both ends on `vss` are dummies. It fails on any of these:

- a chain that branches, ends short of `NAME_b` or runs into another port
- a segment on no chain or on two chains
- a segment count that differs from the design point
- a segment whose w or l is more than 1% off the design point
- a missing port, or a device that isn't a res_xhigh_po segment
- a missing, empty or garbled netlist or design point, which it can't check

The segments are all one material, so the weight R3/(R3+R4) is taken from the sums of l/w and must lie within 0.0005 of the design point's 0.605769. `make check-resistors` extracts both cells with `signoff extract` and runs the check. `checks/test_resistors.py` runs it on the netlists in `tests/cases/resistors/`, which `checks/resistor_cases.py` generates. They include one segment more and one less, sizes and the weight just inside and just past their limits, unequal errors in both orders, a resistor whose two ends are one net, a segment past `NAME_b`, and netlists and design points that break the format (a line after `.ends`, a second `.subckt`, a missing weight, a unit count that is not whole). The planted fault `resistor_segment_dropped` draws R4 with one segment fewer, which LVS passes because the netlist follows the drawing, and this check catches it.

## Sizing

The reference is sized in Rust from the equations of the paper, with VBE(T) of the PNP unit and R(T) of res_xhigh_po fitted from ngspice operating points instead of the paper's constants. `doc/sizing.md` gives the equations, the fitted constants beside the paper's, both variants and the design point. The main figures are these.

| Figure | Value | Run |
|---|---|---|
| R2, R3, R4, R5 | 4, 63, 41 and 37 units | `dipper size`, 2026-12-25 |
| unit current at 27 °C | 0.9477 µA | the same run |
| weight R3/(R3+R4), loaded | 0.60577 | the same run |
| vref at 27 °C, ideal op-amp and mirrors | 0.5874 V | the same run |
| TC, ngspice's R(T) and the card's | 36.42 and 36.23 ppm/°C | the same run |

## Layout of the repository

| Folder | Contents |
|---|---|
| `dipper-tiles/` | the library: `tech`, `geometry`, `cell`, `device`, `primitive` and `block` (a file each), `sizing`, `ngspice`, `write` |
| `dipper/` | the command-line program |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/` | the benches of `signoff/reference.toml` and their tests on stand-in cells |
| `tests/cases/` | test inputs and expected outputs that we write |
| `tests/fixtures/` | copies of the plan's study decks that the sizing tests run |
| `sizing/` | the committed fit of the kit's devices |
| `tests/faults/` | patches of the planted faults |
| `checks/` | the layout checks and their tests |
| `doc/` | the design review table, the sizing, the mirror, the resistors, the op-amp, the start-up, the reference's floorplan, the benches' CI time, and in `doc/figures/` pictures rendered from built cells and bench runs with their generators |

# dipper-tiles

dipper-tiles is a Rust library of typed layout primitives for the SKY130 PDK, and a sub-bandgap voltage reference built from them. The reference is the current-mode circuit of "Thermocompensation principles of low-voltage reference sources" (section "Operating principle and circuit of the stabilizer"), ported to CMOS with the kit's vertical PNP, and gives about 0.59 V from a 1.4 V supply.

Every cell is described once, in Rust. A device enters a cell's device list only through the call that draws it, so the SPICE netlist and the GDS are written from one description and can't drift apart. LVS then checks that the drawing really forms the listed devices.

## Set-up

On a fresh machine two commands do everything:

```
make          # builds every view into build/
make test     # unit tests, then signoff run signoff/reference.toml
```

`make` runs `dipper build`, which writes `build/gds/CELL.gds` and `build/spice/CELL.spice` for every cell and prints how long it took. `dipper build --kit KIT --grid N --ratio N --out DIR` changes the kit and the PNP array's parameters. A kit that isn't on the machine or a parameter that can't be drawn is refused with a message, and nothing is written.

CI runs `.ci/run`, which installs the Debian packages it calls, runs `make test` and prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every layout and figure (DRC, LVS, extraction, benches) |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| Rust (cargo) | the library and the `dipper` program |

The project needs the machine's `signoff` command. Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. Until every row of the specification is met the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is still open.

GDS is written with the crate gds21 at 0.2.0. The newest version that crates.io lists is 3.0.0-pre.2, a pre-release, so we use the newest stable one.

## Cells

### dt_pnp_array

A 5 x 5 array of sky130_fd_pr__pnp_05v5_W3p40L3p40 units on a 6.7 µm pitch. Q1 sits at the centre, Q8 takes the eight positions around it, and the 16 positions of the outer ring are dummies with emitter, base and collector on `vss`. Each unit has its own n-tap base ring and a p-tap collector ring on its outline, and the collector rings abut into one grid. The array's own p-tap guard ring lies 1 µm outside the unit outline. Q8's emitters are joined on met1, and Q1's emitter leaves on met2, so the two cross without a via.

| Port | Layer | Net |
|---|---|---|
| `e1` | met2, below the array | emitter of Q1 |
| `e8` | met1, above the array | emitters of the eight Q8 units |
| `vss` | met1, on the guard ring's left side | bases, collectors, dummies and guard ring |

The grid and the ratio are parameters. The grid must be odd and at least 5, and the ratio an even number of units that fits the core around Q1, so that both devices stay common-centroid.

| Figure | Value | Run |
|---|---|---|
| Area | 1451.6 µm² | `signoff run signoff/reference.toml`, 2026-12-25 |
| Wiring capacitance | 13.0 fF | the same run |
| DRC, LVS, extraction | pass | the same run |

## Layout of the repository

| Folder | Contents |
|---|---|
| `dipper-tiles/` | the library: `tech`, `geometry`, `device`, `cell`, `primitive`, `write` |
| `dipper/` | the command-line program |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/cases/` | test inputs and expected outputs that we write |
| `doc/` | the design review table |
